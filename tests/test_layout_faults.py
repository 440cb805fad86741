import json
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
PLANT = ROOT / "tests/cases/layout_faults/plant.py"

# The checks that the Makefile's check-layouts runs on each layout
CHECKS = {"sram8t": ("latchup", "wide_metal"), "array8x8": ("latchup", "wide_metal", "guard_ring")}


def run(arguments, timeout=60):
    result = subprocess.run([str(argument) for argument in arguments], cwd=ROOT, capture_output=True, text=True,
                            timeout=timeout)
    return result.returncode, result.stdout + result.stderr


def built(cell):
    path = ROOT / "build/gds" / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing: run make views first"
    return path


def plant(tmp_path, cell, fault, says):
    target = tmp_path / f"{fault}.gds"
    status, output = run([sys.executable, PLANT, built(cell), fault, target])
    assert status == 0, output
    assert says in output, output
    return target


def own_checks(cell, planted):
    """Each own check of the layout on the planted copy, which must say word for word what it says on the built one."""
    outputs = {}
    for name in CHECKS[cell]:
        script = ROOT / "checks" / f"{name}.py"
        status, output = run([sys.executable, script, planted])
        built_status, built_output = run([sys.executable, script, built(cell)])
        assert built_status == 0, built_output
        assert status == 0, output
        assert output == built_output
        outputs[name] = output
    return outputs


def kit_checks(tmp_path, cell, planted):
    """The kit's DRC and LVS on the planted copy, through signoff with a configuration of its own."""
    limits = tomllib.loads((ROOT / "signoff/sram.limits.toml").read_text())
    cells = []
    for name in ("bitcells", "array"):
        cells += tomllib.loads((ROOT / f"signoff/{name}.toml").read_text()).get("cell", [])
    ports = [entry["ports"] for entry in cells if entry["name"] == cell]
    assert len(ports) == 1, f"{cell} has {len(ports)} [[cell]] entries in signoff/bitcells.toml and array.toml"
    config = tmp_path / f"{planted.stem}.toml"
    config.write_text(f'kind = "{limits["kind"]}"\n'
                      f'kit = "{limits["kit"]}"\n\n'
                      "[library]\n"
                      f'cells = ["{cell}"]\n'
                      f'layout = "{planted}"\n'
                      f'schematic = "{ROOT / "build/spice" / f"{cell}.spice"}"\n\n'
                      "[[cell]]\n"
                      f'name = "{cell}"\n'
                      f'ports = "{ports[0]}"\n')
    out = tmp_path / "signoff"
    status, output = run(["signoff", "run", config, "--only", "drc,lvs", "-j", "1", "--out", out], timeout=600)
    assert status == 0, output
    report = out / "report.json"
    assert report.is_file(), output
    checks = json.loads(report.read_text())["checks"]
    return {name: {item["name"]: (item["status"], item["text"]) for item in checks[name]["items"]}
            for name in ("drc", "lvs")}


def merged(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    return {(layout.get_info(index).layer, layout.get_info(index).datatype):
            db.Region(top.begin_shapes_rec(index)).merged() for index in layout.layer_indexes()}


# PLANTING

def test_plant_refuses_a_shape_that_is_gone(tmp_path):
    planted = plant(tmp_path, "sram8t", "tie_one_contact", "removed 1 of 1")
    status, output = run([sys.executable, PLANT, planted, "tie_one_contact", tmp_path / "again.gds"])
    assert status == 1, output
    assert "expected 1 of 6/0 box (-0.080, 0.090; 0.080, 0.250) um in the flattened sram8t, found 0" in output


def test_plant_refuses_another_cell(tmp_path):
    status, output = run([sys.executable, PLANT, built("sram6t"), "wl_pad_moved", tmp_path / "pad.gds"])
    assert status == 1, output
    assert "wl_pad_moved is planted in sram8t, but the top cells are sram6t" in output


def test_plant_refuses_an_unknown_fault(tmp_path):
    status, output = run([sys.executable, PLANT, built("sram8t"), "tie_contact", tmp_path / "tie.gds"])
    assert status == 1, output
    assert "unknown fault 'tie_contact'" in output


# SURVIVORS
# Each case asserts what DRC, LVS and our checks say today: nothing. Once a check catches one, its case
# fails here and its miss row leaves signoff/pending.

def test_tie_one_contact_is_missed(tmp_path):
    """Miss: sram8t's corner substrate tie (-0.150, -0.320; 0.150, 0.320) um keeps one contact of two.

    The contact at (-0.080, 0.090; 0.080, 0.250) um goes, the one at (-0.080, -0.250; 0.080, -0.090) um stays
    under Metal1. The LU.b check counts a tie with any contact under Metal1 as working, so it reads the
    same 5.113 um as on the built cell; the kit has no rule for a tie's contact count, and the net is kept.
    """
    planted = plant(tmp_path, "sram8t", "tie_one_contact",
                    "removed 1 of 1 6/0 box (-0.080, 0.090; 0.080, 0.250) um")
    said = own_checks("sram8t", planted)
    assert "1 working substrate tie (p+ Activ outside NWell with a contact under Metal1)" in said["latchup"]
    assert "none broken" in said["latchup"]
    kit = kit_checks(tmp_path, "sram8t", planted)
    assert kit["drc"] == {"sram8t": ("pass", "no violation")}
    assert kit["lvs"]["sram8t"] == ("pass", "8 devices and 9 ports match")


def test_wl_pad_moved_is_missed(tmp_path):
    """Miss: sram8t's word-line Metal1 pad at the right edge, moved 50 nm down.

    The pad (5.335, 0.140; 5.545, 0.570) um lands at (5.335, 0.090; 5.545, 0.520) um and still encloses its
    Cont by 0.115 and 0.155 um and its Via1 by 0.100 and 0.140 um at the ends, over the 0.05 um of M1.c1 and
    V1.c1, and by 0.025 and 0.010 um at the sides as before. Moved up, left or right by the same 50 nm, it
    fails the kit's DRC.
    """
    planted = plant(tmp_path, "sram8t", "wl_pad_moved",
                    "moved 8/0 box (5.335, 0.140; 5.545, 0.570) um to (5.335, 0.090; 5.545, 0.520) um")
    own_checks("sram8t", planted)
    kit = kit_checks(tmp_path, "sram8t", planted)
    assert kit["drc"] == {"sram8t": ("pass", "no violation")}
    assert kit["lvs"]["sram8t"] == ("pass", "8 devices and 9 ports match")


def test_vss_via2_removed_is_missed(tmp_path):
    """Miss: one Via2 of the VSS bus in the flattened array8x8 removed, which no check can see.

    The Via2 (27.975, 2.185; 28.165, 2.375) um between rows 1 and 2, under a Via3 of the VSS spine, is drawn
    twice, once by each of the two mirrored cells that abut there. With one copy gone the merged layout is
    the built one on every layer: an equivalent fault.
    """
    planted = plant(tmp_path, "array8x8", "vss_via2_removed",
                    "removed 1 of 2 29/0 box (27.975, 2.185; 28.165, 2.375) um")
    before = merged(built("array8x8"))
    after = merged(planted)
    assert sorted(before) == sorted(after)
    for layer in before:
        assert (before[layer] ^ after[layer]).is_empty(), f"layer {layer[0]}/{layer[1]} differs"
    said = own_checks("array8x8", planted)
    assert said["guard_ring"].splitlines()[-1].startswith("PASS guard ring")
    kit = kit_checks(tmp_path, "array8x8", planted)
    assert kit["drc"] == {"array8x8": ("pass", "no violation")}
    assert kit["lvs"]["array8x8"] == ("pass", "512 devices and 42 ports match")
