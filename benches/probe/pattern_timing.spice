array8x8 pattern timing probe at ss_cold

.lib cornerMOSlv.lib mos_ss
.include array8x8.spice
.temp -40
* Use KLU. With the default Sparse 1.3 the first nanosecond of this deck took over 8 minutes, where KLU runs the first 3 ns in 9 s.
.options klu

* ARRAY
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 vdd 0 array8x8
Vdd vdd 0 1.2

* WORD LINES
* Row r is written in cycle r and read in cycle 8 + r of each 16-cycle word.
* WL is high from 3 to 8 ns of its cycle and RWL from 3 to 9 ns.
Vwl0 wl0 0 PULSE(0 1.2 3n 50p 50p 4.95n 160n)
Vwl1 wl1 0 PULSE(0 1.2 13n 50p 50p 4.95n 160n)
Vwl2 wl2 0 PULSE(0 1.2 23n 50p 50p 4.95n 160n)
Vwl3 wl3 0 PULSE(0 1.2 33n 50p 50p 4.95n 160n)
Vwl4 wl4 0 PULSE(0 1.2 43n 50p 50p 4.95n 160n)
Vwl5 wl5 0 PULSE(0 1.2 53n 50p 50p 4.95n 160n)
Vwl6 wl6 0 PULSE(0 1.2 63n 50p 50p 4.95n 160n)
Vwl7 wl7 0 PULSE(0 1.2 73n 50p 50p 4.95n 160n)
Vrwl0 rwl0 0 PULSE(0 1.2 83n 50p 50p 5.95n 160n)
Vrwl1 rwl1 0 PULSE(0 1.2 93n 50p 50p 5.95n 160n)
Vrwl2 rwl2 0 PULSE(0 1.2 103n 50p 50p 5.95n 160n)
Vrwl3 rwl3 0 PULSE(0 1.2 113n 50p 50p 5.95n 160n)
Vrwl4 rwl4 0 PULSE(0 1.2 123n 50p 50p 5.95n 160n)
Vrwl5 rwl5 0 PULSE(0 1.2 133n 50p 50p 5.95n 160n)
Vrwl6 rwl6 0 PULSE(0 1.2 143n 50p 50p 5.95n 160n)
Vrwl7 rwl7 0 PULSE(0 1.2 153n 50p 50p 5.95n 160n)

* WRITE DATA
* Pull BL low to write 0 and BLB low to write 1, from 2.5 to 8.5 ns of the cycle.
* Words are all zeros, all ones, then 0x55 on even rows and 0xAA on odd rows.
Vdata_bl_even data_bl_even 0 PWL(0 1.2
+ 2.5n 1.2 2.55n 0 8.5n 0 8.55n 1.2 12.5n 1.2 12.55n 0 18.5n 0 18.55n 1.2 22.5n 1.2 22.55n 0 28.5n 0 28.55n 1.2 32.5n 1.2 32.55n 0 38.5n 0 38.55n 1.2
+ 42.5n 1.2 42.55n 0 48.5n 0 48.55n 1.2 52.5n 1.2 52.55n 0 58.5n 0 58.55n 1.2 62.5n 1.2 62.55n 0 68.5n 0 68.55n 1.2 72.5n 1.2 72.55n 0 78.5n 0 78.55n 1.2
+ 332.5n 1.2 332.55n 0 338.5n 0 338.55n 1.2 352.5n 1.2 352.55n 0 358.5n 0 358.55n 1.2 372.5n 1.2 372.55n 0 378.5n 0 378.55n 1.2 392.5n 1.2 392.55n 0 398.5n 0 398.55n 1.2
+ )
Vdata_bl_odd data_bl_odd 0 PWL(0 1.2
+ 2.5n 1.2 2.55n 0 8.5n 0 8.55n 1.2 12.5n 1.2 12.55n 0 18.5n 0 18.55n 1.2 22.5n 1.2 22.55n 0 28.5n 0 28.55n 1.2 32.5n 1.2 32.55n 0 38.5n 0 38.55n 1.2
+ 42.5n 1.2 42.55n 0 48.5n 0 48.55n 1.2 52.5n 1.2 52.55n 0 58.5n 0 58.55n 1.2 62.5n 1.2 62.55n 0 68.5n 0 68.55n 1.2 72.5n 1.2 72.55n 0 78.5n 0 78.55n 1.2
+ 322.5n 1.2 322.55n 0 328.5n 0 328.55n 1.2 342.5n 1.2 342.55n 0 348.5n 0 348.55n 1.2 362.5n 1.2 362.55n 0 368.5n 0 368.55n 1.2 382.5n 1.2 382.55n 0 388.5n 0 388.55n 1.2
+ )
Vdata_blb_even data_blb_even 0 PWL(0 1.2
+ 162.5n 1.2 162.55n 0 168.5n 0 168.55n 1.2 172.5n 1.2 172.55n 0 178.5n 0 178.55n 1.2 182.5n 1.2 182.55n 0 188.5n 0 188.55n 1.2 192.5n 1.2 192.55n 0 198.5n 0 198.55n 1.2
+ 202.5n 1.2 202.55n 0 208.5n 0 208.55n 1.2 212.5n 1.2 212.55n 0 218.5n 0 218.55n 1.2 222.5n 1.2 222.55n 0 228.5n 0 228.55n 1.2 232.5n 1.2 232.55n 0 238.5n 0 238.55n 1.2
+ 322.5n 1.2 322.55n 0 328.5n 0 328.55n 1.2 342.5n 1.2 342.55n 0 348.5n 0 348.55n 1.2 362.5n 1.2 362.55n 0 368.5n 0 368.55n 1.2 382.5n 1.2 382.55n 0 388.5n 0 388.55n 1.2
+ )
Vdata_blb_odd data_blb_odd 0 PWL(0 1.2
+ 162.5n 1.2 162.55n 0 168.5n 0 168.55n 1.2 172.5n 1.2 172.55n 0 178.5n 0 178.55n 1.2 182.5n 1.2 182.55n 0 188.5n 0 188.55n 1.2 192.5n 1.2 192.55n 0 198.5n 0 198.55n 1.2
+ 202.5n 1.2 202.55n 0 208.5n 0 208.55n 1.2 212.5n 1.2 212.55n 0 218.5n 0 218.55n 1.2 222.5n 1.2 222.55n 0 228.5n 0 228.55n 1.2 232.5n 1.2 232.55n 0 238.5n 0 238.55n 1.2
+ 332.5n 1.2 332.55n 0 338.5n 0 338.55n 1.2 352.5n 1.2 352.55n 0 358.5n 0 358.55n 1.2 372.5n 1.2 372.55n 0 378.5n 0 378.55n 1.2 392.5n 1.2 392.55n 0 398.5n 0 398.55n 1.2
+ )
* Each bitline hangs on its data source through 1k, about the on-resistance of a small write driver.
Rbl0 data_bl_even bl0 1k
Rbl1 data_bl_odd bl1 1k
Rbl2 data_bl_even bl2 1k
Rbl3 data_bl_odd bl3 1k
Rbl4 data_bl_even bl4 1k
Rbl5 data_bl_odd bl5 1k
Rbl6 data_bl_even bl6 1k
Rbl7 data_bl_odd bl7 1k
Rblb0 data_blb_even blb0 1k
Rblb1 data_blb_odd blb1 1k
Rblb2 data_blb_even blb2 1k
Rblb3 data_blb_odd blb3 1k
Rblb4 data_blb_even blb4 1k
Rblb5 data_blb_odd blb5 1k
Rblb6 data_blb_even blb6 1k
Rblb7 data_blb_odd blb7 1k

* READ PRECHARGE
* Precharge from 0 to 2.6 ns of every cycle.
Vprecharge precharge_b 0 PULSE(0 1.2 2.6n 50p 50p 7.3n 10n)
Xprecharge0 rbl0 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
Xprecharge1 rbl1 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
Xprecharge2 rbl2 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
Xprecharge3 rbl3 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
Xprecharge4 rbl4 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
Xprecharge5 rbl5 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
Xprecharge6 rbl6 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u
Xprecharge7 rbl7 precharge_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* INITIAL STATE
.ic v(xarray.q_row0_column0)=1.2 v(xarray.q_row0_column1)=1.2 v(xarray.q_row0_column2)=1.2 v(xarray.q_row0_column3)=1.2 v(xarray.q_row0_column4)=1.2 v(xarray.q_row0_column5)=1.2 v(xarray.q_row0_column6)=1.2 v(xarray.q_row0_column7)=1.2
.ic v(xarray.q_row1_column0)=1.2 v(xarray.q_row1_column1)=1.2 v(xarray.q_row1_column2)=1.2 v(xarray.q_row1_column3)=1.2 v(xarray.q_row1_column4)=1.2 v(xarray.q_row1_column5)=1.2 v(xarray.q_row1_column6)=1.2 v(xarray.q_row1_column7)=1.2
.ic v(xarray.q_row2_column0)=1.2 v(xarray.q_row2_column1)=1.2 v(xarray.q_row2_column2)=1.2 v(xarray.q_row2_column3)=1.2 v(xarray.q_row2_column4)=1.2 v(xarray.q_row2_column5)=1.2 v(xarray.q_row2_column6)=1.2 v(xarray.q_row2_column7)=1.2
.ic v(xarray.q_row3_column0)=1.2 v(xarray.q_row3_column1)=1.2 v(xarray.q_row3_column2)=1.2 v(xarray.q_row3_column3)=1.2 v(xarray.q_row3_column4)=1.2 v(xarray.q_row3_column5)=1.2 v(xarray.q_row3_column6)=1.2 v(xarray.q_row3_column7)=1.2
.ic v(xarray.q_row4_column0)=1.2 v(xarray.q_row4_column1)=1.2 v(xarray.q_row4_column2)=1.2 v(xarray.q_row4_column3)=1.2 v(xarray.q_row4_column4)=1.2 v(xarray.q_row4_column5)=1.2 v(xarray.q_row4_column6)=1.2 v(xarray.q_row4_column7)=1.2
.ic v(xarray.q_row5_column0)=1.2 v(xarray.q_row5_column1)=1.2 v(xarray.q_row5_column2)=1.2 v(xarray.q_row5_column3)=1.2 v(xarray.q_row5_column4)=1.2 v(xarray.q_row5_column5)=1.2 v(xarray.q_row5_column6)=1.2 v(xarray.q_row5_column7)=1.2
.ic v(xarray.q_row6_column0)=1.2 v(xarray.q_row6_column1)=1.2 v(xarray.q_row6_column2)=1.2 v(xarray.q_row6_column3)=1.2 v(xarray.q_row6_column4)=1.2 v(xarray.q_row6_column5)=1.2 v(xarray.q_row6_column6)=1.2 v(xarray.q_row6_column7)=1.2
.ic v(xarray.q_row7_column0)=1.2 v(xarray.q_row7_column1)=1.2 v(xarray.q_row7_column2)=1.2 v(xarray.q_row7_column3)=1.2 v(xarray.q_row7_column4)=1.2 v(xarray.q_row7_column5)=1.2 v(xarray.q_row7_column6)=1.2 v(xarray.q_row7_column7)=1.2

* Cap the step at the 50 ps edge time, so no edge is stepped over.
.tran 10p 480n 0 50p

.control
set num_threads=1
save v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7)
run
rusage all

* READ CHECK
* Sample each RBL at 8.5 ns into the read cycle, index 850 of the cycle on the 10 ps grid.
linearize
let errors = 0
let word = 0
while word < 3
  let row = 0
  while row < 8
    let i = 1000*(16*word + 8 + row) + 850
    let read = 0
    let expect = 0
    foreach column 0 1 2 3 4 5 6 7
      let bit = v(rbl$column)[i] gt 0.6
      let expect_bit = (word eq 1) + (word eq 2)*((row + $column + 1) % 2)
      let read = read + bit*2^$column
      let expect = expect + expect_bit*2^$column
      let errors = errors + (bit ne expect_bit)
    end
    echo word $&word row $&row read $&read expected $&expect
    let row = row + 1
  end
  let word = word + 1
end
echo wrong bits $&errors
.endc

.end
