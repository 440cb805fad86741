import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import layout_cases as cases  # noqa: E402

CHECKS = ("guard_ring", "latchup", "wide_metal")


def check(name, path):
    """Run a check as the project runs it, and give its exit status and output."""
    result = subprocess.run([sys.executable, str(ROOT / "checks" / f"{name}.py"), str(path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def fails(output):
    return [line for line in output.splitlines() if line.startswith("FAIL")]


def lu_distance(output):
    match = re.search(r"largest distance from N\+ Activ to a working substrate tie ([0-9.]+) um", output)
    assert match, output
    return float(match.group(1))


# BAD INPUT, every check

@pytest.mark.parametrize("name", CHECKS)
def test_missing_file_fails(name, tmp_path):
    status, output = check(name, tmp_path / "absent.gds")
    assert status == 1, output
    assert "FAIL" in output and "no such file" in output


@pytest.mark.parametrize("name", CHECKS)
def test_garbled_gds_fails(name, tmp_path):
    status, output = check(name, cases.garbled(tmp_path / "garbled.gds"))
    assert status == 1, output
    assert "FAIL" in output and "cannot read the GDS" in output


@pytest.mark.parametrize("name", CHECKS)
def test_truncated_gds_fails(name, tmp_path):
    whole = cases.guard_ring(tmp_path / "whole.gds")
    status, output = check(name, cases.truncated(tmp_path / "truncated.gds", whole))
    assert status == 1, output
    assert "FAIL" in output and "cannot read the GDS" in output


@pytest.mark.parametrize("name", CHECKS)
def test_no_argument_fails(name):
    result = subprocess.run([sys.executable, str(ROOT / "checks" / f"{name}.py")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "FAIL usage" in result.stdout


# LU.b

def test_lu_just_past_the_limit_fails(tmp_path):
    status, output = check("latchup", cases.lu_at(tmp_path / "far.gds", 20.05))
    assert status == 1, output
    assert lu_distance(output) == pytest.approx(20.05, abs=0.01)
    assert "FAIL LU.b: N+ Activ at (21.050, 0.000) um lies 20.050 um" in output


def test_lu_just_inside_the_limit_passes(tmp_path):
    status, output = check("latchup", cases.lu_at(tmp_path / "near.gds", 19.95))
    assert status == 0, output
    assert lu_distance(output) == pytest.approx(19.95, abs=0.01)
    assert "(limit 20 um)" in output
    assert not fails(output)


@pytest.mark.parametrize("swap", [False, True])
def test_lu_reports_the_larger_of_two_distances(swap, tmp_path):
    status, output = check("latchup", cases.lu_two(tmp_path / "two.gds", swap))
    assert status == 1, output
    assert lu_distance(output) == pytest.approx(21.0, abs=0.01)
    assert "N+ shapes past the limit: 2 of 2" in output


def test_lu_distance_matches_a_hand_calculation(tmp_path):
    # The transistor's far corner lies 9 um right of and 12 um above the tie's corner
    status, output = check("latchup", cases.lu_triangle(tmp_path / "triangle.gds"))
    assert status == 0, output
    assert lu_distance(output) == pytest.approx(math.hypot(9, 12), abs=0.01)
    assert "at (11.000, 14.000) um" in output


def test_lu_finds_a_farthest_point_between_vertices(tmp_path):
    # Halfway between two ties, on the top edge of the strip: no vertex of it is that far
    status, output = check("latchup", cases.lu_between(tmp_path / "between.gds"))
    assert status == 0, output
    assert lu_distance(output) == pytest.approx(math.hypot(14, 10), abs=0.01)
    assert "at (15.000, 11.000) um" in output


def test_lu_tie_without_contact_fails(tmp_path):
    status, output = check("latchup", cases.lu_broken(tmp_path / "tie.gds", "contact"))
    assert status == 1, output
    assert fails(output) == ["FAIL broken substrate tie at (5.000, 0.000; 6.000, 1.000) um: no contact"]
    # the neighbouring tie keeps the distance
    assert lu_distance(output) == pytest.approx(3.0, abs=0.01)


def test_lu_tie_without_psd_fails(tmp_path):
    status, output = check("latchup", cases.lu_broken(tmp_path / "tie.gds", "psd"))
    assert status == 1, output
    assert fails(output) == ["FAIL broken substrate tie at (5.000, 0.000; 6.000, 1.000) um: "
                             "no pSD over it outside NWell"]


def test_lu_tie_without_metal1_fails(tmp_path):
    status, output = check("latchup", cases.lu_broken(tmp_path / "tie.gds", "metal"))
    assert status == 1, output
    assert fails(output) == ["FAIL broken substrate tie at (5.000, 0.000; 6.000, 1.000) um: "
                             "no Metal1 over its contact"]


def test_lu_nwell_tie_without_contact_fails(tmp_path):
    status, output = check("latchup", cases.lu_broken(tmp_path / "tie.gds", "nwell_contact"))
    assert status == 1, output
    assert fails(output) == ["FAIL broken NWell tie at (5.000, 0.000; 6.000, 1.000) um: no contact"]


@pytest.mark.parametrize("fault", ["nwell_ok", None])
def test_lu_good_ties_pass(fault, tmp_path):
    status, output = check("latchup", cases.lu_broken(tmp_path / "tie.gds", fault))
    assert status == 0, output
    assert "none broken" in output
    assert output.splitlines()[-1].startswith("PASS LU.b")


def test_lu_tie_with_a_dead_contact_does_not_count(tmp_path):
    status, output = check("latchup", cases.lu_only_dead_tie(tmp_path / "dead.gds"))
    assert status == 1, output
    assert "FAIL LU.b: no working substrate tie" in output
    assert "no Metal1 over its contact" in output


def test_lu_without_nplus_says_so(tmp_path):
    status, output = check("latchup", cases.lu_no_nplus(tmp_path / "ties.gds"))
    assert status == 0, output
    assert "no N+ Activ outside NWell" in output
    assert "ties: 2 Activ islands without a gate, none broken" in output
    assert "largest distance" not in output


# GUARD RING

def test_ring_passes_and_reports(tmp_path):
    status, output = check("guard_ring", cases.guard_ring(tmp_path / "ring.gds"))
    assert status == 0, output
    assert "because the ring collects substrate current" in output
    assert ("Activ under pSD loop (0.000, 0.000; 7.500, 6.100) um, "
            "widths left 0.500, right 0.500, bottom 0.500, top 0.500 um") in output
    assert "Metal1 loop (0.000, 0.000; 7.500, 6.100) um" in output
    assert "all 2 gates inside the ring" in output
    for side, count in (("bottom", 21), ("top", 21), ("left", 17), ("right", 17)):
        assert f"{side} side: {count} contacts, largest gap 0.350 um" in output
    assert output.splitlines()[-1].startswith("PASS guard ring")


def test_ring_with_a_gap_in_its_activ_fails(tmp_path):
    status, output = check("guard_ring", cases.guard_ring(tmp_path / "ring.gds", activ_gap=True))
    assert status == 1, output
    assert ("FAIL guard ring: no closed loop of Activ under pSD around the gates, "
            "open at (7.000, 2.800; 7.500, 2.950) um") in output


def test_ring_with_a_gap_in_its_metal1_fails(tmp_path):
    status, output = check("guard_ring", cases.guard_ring(tmp_path / "ring.gds", metal_gap=True))
    assert status == 1, output
    assert fails(output) == ["FAIL guard ring: Metal1 loop is open at (2.100, 5.600; 2.250, 6.100) um"]


def test_ring_without_psd_fails(tmp_path):
    status, output = check("guard_ring", cases.guard_ring(tmp_path / "ring.gds", psd=False))
    assert status == 1, output
    assert fails(output) == ["FAIL guard ring: no closed loop of Activ under pSD: "
                             "the Activ loop (0.000, 0.000; 7.500, 6.100) um has no pSD over it"]


def test_missing_ring_fails(tmp_path):
    status, output = check("guard_ring", cases.guard_ring(tmp_path / "ring.gds", no_ring=True))
    assert status == 1, output
    assert fails(output) == ["FAIL guard ring: no closed loop of Activ under pSD around the gates"]


def test_ring_side_just_past_the_pitch_limit_fails(tmp_path):
    status, output = check("guard_ring", cases.guard_ring(tmp_path / "ring.gds", bottom_gap=0.505))
    assert status == 1, output
    assert fails(output) == ["FAIL guard ring: bottom side: contacts 0.505 um apart, limit 0.50 um "
                             "(between x = 1.650 and 2.155 um)"]


def test_ring_side_at_the_pitch_limit_passes(tmp_path):
    status, output = check("guard_ring", cases.guard_ring(tmp_path / "ring.gds", bottom_gap=0.5))
    assert status == 0, output
    assert "bottom side: 21 contacts, largest gap 0.500 um" in output


def test_ring_gap_from_a_corner_contact_fails(tmp_path):
    status, output = check("guard_ring", cases.guard_ring(tmp_path / "ring.gds", bottom_gap=0.505, gap_at=0))
    assert status == 1, output
    assert fails(output) == ["FAIL guard ring: bottom side: contacts 0.505 um apart, limit 0.50 um "
                             "(between x = 0.250 and 0.755 um)"]


def test_ring_missing_corner_contact_counts_from_the_corner(tmp_path):
    status, output = check("guard_ring", cases.guard_ring(tmp_path / "ring.gds", left_start=0.505))
    assert status == 1, output
    assert fails(output) == ["FAIL guard ring: left side: 0.700 um from the bottom-left corner to its nearest contact, "
                             "limit 0.50 um"]


def test_ring_side_with_corner_contacts_only_fails(tmp_path):
    status, output = check("guard_ring", cases.guard_ring(tmp_path / "ring.gds", no_right_contacts=True))
    assert status == 1, output
    assert "FAIL guard ring: right side: contacts 5.600 um apart, limit 0.50 um" in output


def test_gate_outside_the_ring_fails(tmp_path):
    status, output = check("guard_ring", cases.guard_ring(tmp_path / "ring.gds", gate_outside=True))
    assert status == 1, output
    assert fails(output) == ["FAIL guard ring: 1 gate outside the ring, at (9.425, 2.000; 9.575, 3.000) um"]


def test_ring_around_no_gates_fails(tmp_path):
    status, output = check("guard_ring", cases.guard_ring(tmp_path / "ring.gds", no_gates=True))
    assert status == 1, output
    assert "FAIL guard ring: no gates (GatPoly over Activ)" in output


# WIDE METAL
# (layer, rule, a line wider than, parallel run above, least space, neighbour width)

WIDE_RULES = [
    ("Metal1", "M1.e", 0.3, 1.0, 0.22, 0.2),
    ("Metal1", "M1.f", 10.0, 10.0, 0.6, 0.2),
    *[(f"Metal{n}", f"M{n}.e", 0.39, 1.0, 0.24, 0.2) for n in range(2, 6)],
    *[(f"Metal{n}", f"M{n}.f", 10.0, 10.0, 0.6, 0.2) for n in range(2, 6)],
    ("TopMetal2", "TM2.bR", 5.0, 50.0, 5.0, 2.0),
]
IDS = [rule[1] for rule in WIDE_RULES]


def um(value):
    return round(value, 3)


@pytest.mark.parametrize("layer, rule, width, run, space, neighbour", WIDE_RULES, ids=IDS)
def test_wide_space_just_under_the_rule_fails(layer, rule, width, run, space, neighbour, tmp_path):
    path = cases.wide_pair(tmp_path / "wide.gds", layer, um(width + 0.005), um(run + 0.005), um(space - 0.005), neighbour)
    status, output = check("wide_metal", path)
    assert status == 1, output
    failures = fails(output)
    assert len(failures) == 1, output
    assert failures[0].startswith(f"FAIL {layer} {rule}: space {space - 0.005:.3f} um beside a line wider than "
                                  f"{width:g} um over a run above {run:g} um, rule {space:g} um, at (")


@pytest.mark.parametrize("layer, rule, width, run, space, neighbour", WIDE_RULES, ids=IDS)
def test_wide_space_at_the_rule_passes(layer, rule, width, run, space, neighbour, tmp_path):
    path = cases.wide_pair(tmp_path / "wide.gds", layer, um(width + 0.005), um(run + 0.005), space, neighbour)
    status, output = check("wide_metal", path)
    assert status == 0, output
    assert (f"wide line (wider than {width:g} um), smallest space beside it over a run above {run:g} um "
            f"{space:.3f} um (rule {space:g} um)") in output
    assert output.splitlines()[-1].startswith("PASS wide metal")


@pytest.mark.parametrize("layer, rule, width, run, space, neighbour", WIDE_RULES, ids=IDS)
def test_line_just_under_the_wide_width_passes(layer, rule, width, run, space, neighbour, tmp_path):
    path = cases.wide_pair(tmp_path / "wide.gds", layer, um(width - 0.005), um(run + 0.005), um(space - 0.005), neighbour)
    status, output = check("wide_metal", path)
    assert status == 0, output
    assert f"no line wider than {width:g} um" in output
    assert f"{layer}: widest {width - 0.005:.3f} um" in output


@pytest.mark.parametrize("layer, rule, width, run, space, neighbour", WIDE_RULES, ids=IDS)
def test_run_just_under_the_wide_run_passes(layer, rule, width, run, space, neighbour, tmp_path):
    path = cases.wide_pair(tmp_path / "wide.gds", layer, um(width + 0.005), um(run - 0.005), um(space - 0.005), neighbour)
    status, output = check("wide_metal", path)
    assert status == 0, output
    assert f"no space below {2 * space:.3f} um beside it over a run above {run:g} um" in output


@pytest.mark.parametrize("layer, rule, width, run, space, neighbour", WIDE_RULES, ids=IDS)
def test_width_and_run_at_their_thresholds_pass(layer, rule, width, run, space, neighbour, tmp_path):
    # "wider than" and "a run above": a line of exactly the width, or a run of exactly the length, is not wide
    wide = cases.wide_pair(tmp_path / "wide.gds", layer, um(width + 0.005), run, um(space - 0.005), neighbour)
    status, output = check("wide_metal", wide)
    assert status == 0, output
    assert f"no space below {2 * space:.3f} um beside it over a run above {run:g} um" in output
    exact = cases.wide_pair(tmp_path / "exact.gds", layer, width, um(run + 0.005), um(space - 0.005), neighbour)
    status, output = check("wide_metal", exact)
    assert status == 0, output
    assert f"no line wider than {width:g} um" in output


@pytest.mark.parametrize("swap", [False, True])
def test_wide_reports_the_worse_space_first(swap, tmp_path):
    status, output = check("wide_metal", cases.wide_two(tmp_path / "two.gds", swap))
    assert status == 1, output
    failures = fails(output)
    assert len(failures) == 2, output
    assert failures[0].startswith("FAIL Metal2 M2.e: space 0.230 um")
    assert failures[1].startswith("FAIL Metal2 M2.e: space 0.235 um")
    assert "smallest space beside it over a run above 1 um 0.230 um (rule 0.24 um)" in output


def test_no_wide_line_says_so(tmp_path):
    status, output = check("wide_metal", cases.narrow_only(tmp_path / "narrow.gds"))
    assert status == 0, output
    assert "Metal1: widest 0.300 um, no line wider than 0.3 um" in output
    assert "Metal2: widest 0.390 um, no line wider than 0.39 um" in output
    assert "no line on any layer is wide enough" in output
    assert "PASS" not in output
