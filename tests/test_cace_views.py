import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/cace_views"
CELLS = ["sram6t", "sram8t", "array8x8"]


# SPLIT DECK

def split(tmp_path, text):
    deck = tmp_path / "deck.spice"
    deck.write_text(text)
    result = subprocess.run([sys.executable, "cace/split_deck.py", deck, tmp_path / "circuit.spice",
                             tmp_path / "control.spice", *CELLS], cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def deck():
    return (CASES / "deck.spice").read_text()


def test_split_drops_the_cell_and_keeps_the_rest(tmp_path):
    status, output = split(tmp_path, deck())
    assert status == 0, output
    circuit = (tmp_path / "circuit.spice").read_text()
    control = (tmp_path / "control.spice").read_text().splitlines()
    assert ".subckt sram8t" not in circuit and "XMPUL" not in circuit and "extra=1" not in circuit
    assert "xdut bl blb wl rwl rbl q qb vdd GND sram8t" in circuit and ".GLOBAL GND" in circuit
    assert ".end" not in circuit.split()
    assert control[:2] == ["*ng_script", ".control"] and control[-1] == ".endc"
    assert ".include $ROOT/benches/snm_rotated.inc" in control


def test_split_moves_a_leading_option_onto_the_circuit(tmp_path):
    status, output = split(tmp_path, deck())
    assert status == 0, output
    assert ".option gmin=1e-18" in (tmp_path / "circuit.spice").read_text().splitlines()
    assert "option gmin=1e-18" not in (tmp_path / "control.spice").read_text()


def test_split_refuses_an_option_after_a_command(tmp_path):
    status, output = split(tmp_path, deck().replace("option gmin=1e-18\nop\n", "op\noption gmin=1e-18\n"))
    assert status == 1, output
    assert "an option command after the first command" in output


def test_split_refuses_a_deck_without_control(tmp_path):
    text = deck()
    status, output = split(tmp_path, text[:text.index(".control")] + text[text.index(".endc") + 6:])
    assert status == 1, output
    assert "no .control block" in output


def test_split_refuses_a_second_control_block(tmp_path):
    status, output = split(tmp_path, deck().replace(".GLOBAL GND", ".control\nop\n.endc\n.GLOBAL GND"))
    assert status == 1, output
    assert "a second .control block" in output


def test_split_refuses_an_open_control_block(tmp_path):
    status, output = split(tmp_path, deck().replace(".endc\n", ""))
    assert status == 1, output
    assert "has no .endc" in output


def test_split_refuses_an_open_definition(tmp_path):
    status, output = split(tmp_path, deck().replace("+ extra=1\n.ends\n", "+ extra=1\n"))
    assert status == 1, output
    assert "the definition of sram8t has no .ends" in output


def test_split_refuses_an_included_option(tmp_path):
    (tmp_path / "tight.inc").write_text("* Tighten gmin\noption gmin=1e-18\n")
    status, output = split(tmp_path, deck().replace("$ROOT/benches/snm_rotated.inc", str(tmp_path / "tight.inc")))
    assert status == 1, output
    assert "tight.inc holds an option command on its line 2" in output


def test_split_refuses_a_missing_include(tmp_path):
    status, output = split(tmp_path, deck().replace("$ROOT/benches/snm_rotated.inc", str(tmp_path / "none.inc")))
    assert status == 1, output
    assert "cannot read the included" in output


# FIGURES

def figures(folder, bench, *names):
    result = subprocess.run([sys.executable, ROOT / "cace/figures.py", bench, "out.data", *names], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def run_folder(tmp_path, text=None):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / "run.log", folder / "run.log")
    if text is not None:
        (folder / "run.log").write_text(text)
    return folder


def test_figures_write_the_data_file_in_the_order_asked(tmp_path):
    folder = run_folder(tmp_path)
    status, output = figures(folder, "read_8t", "snm", "supply")
    assert status == 0, output
    assert (folder / "out.data").read_text() == "4.1644751246e-01 1.2000000000e+00\n"


def test_figures_refuse_a_missing_figure(tmp_path):
    folder = run_folder(tmp_path)
    status, output = figures(folder, "read_8t", "supply", "snm_square")
    assert status == 1, output
    assert "no line 'snm_square = number' in run.log" in output
    assert not (folder / "out.data").exists()


def test_figures_refuse_a_garbled_value(tmp_path):
    folder = run_folder(tmp_path, "supply = 1.2\nsnm = 4.16.4e-01\n")
    status, output = figures(folder, "read_8t", "supply", "snm")
    assert status == 1, output
    assert "snm holds '4.16.4e-01' in run.log, not a finite number" in output


def test_figures_refuse_two_values_of_one_figure(tmp_path):
    folder = run_folder(tmp_path, "supply = 1.2\nsnm = 0.41\nsnm = 0.42\n")
    status, output = figures(folder, "read_8t", "supply", "snm")
    assert status == 1, output
    assert "snm printed 2 times with different values" in output


def test_figures_refuse_a_missing_log(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "run.log").unlink()
    status, output = figures(folder, "read_8t", "supply")
    assert status == 1, output
    assert "cannot read it" in output


def test_figures_fail_with_the_post_script(tmp_path):
    folder = run_folder(tmp_path)
    status, output = figures(folder, "hold_8t", "supply", "snm", "snm_square", "method_delta")
    assert status == 1, output
    assert "the post script '.venv/bin/python benches/snm_square.py' exited with status 1" in output
    assert "butterfly_q.txt: no such file" in (folder / "post.log").read_text()


def test_figures_refuse_an_unknown_bench(tmp_path):
    folder = run_folder(tmp_path)
    status, output = figures(folder, "hold_9t", "supply")
    assert status == 1, output
    assert "holds 0 benches named hold_9t" in output

