
# CACE Summary for sram8t

**netlist source**: rcx

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| hold_snm             | ngspice              | snm                  |           0.3 V |    0.479 V |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| supply_hold_8t       | ngspice              | supply               |         1.199 V |    1.200 V |            ​ |          ​ |      1.201 V |    1.200 V |   Pass ✅    |
| hold_snm             | ngspice              | snm                  |           0.3 V |    0.416 V |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| supply_hold_8t       | ngspice              | supply               |         1.199 V |    1.200 V |            ​ |          ​ |      1.201 V |    1.200 V |   Pass ✅    |

