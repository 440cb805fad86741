import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = "tests/cases/model"
MODEL_WORDS = "build/model/words.csv"
READS = 24

# Each words file against the model, whether the check must pass, and its words
WORDS = [
    ("right", True, f"the model agrees with all {READS} words of {CASES}/right.csv"),
    ("read_bit", False, f"first word that differs is word 2 row 5, read as ab in {CASES}/read_bit.csv "
                        "and as aa by the model"),
    ("written_bit", False, "line 23 holds word 2 row 5 written as ab, where the pattern writes word 2 row 5 as aa"),
    ("short", False, f"{READS - 1} reads, where the pattern makes {READS}"),
    ("long", False, f"{READS + 1} reads, where the pattern makes {READS}"),
    ("garbled", False, "line 19 is not word,row,written,read with two lower-case hex digits for each word: '2,1,aa,a'"),
    ("upper_case", False, "line 13 is not word,row,written,read"),
    ("no_header", False, "the header is '0,0,00,00', not 'word,row,written,read'"),
    ("header_only", False, "header_only.csv: no reads"),
    ("empty", False, "empty.csv: empty file"),
    ("absent", False, f"{CASES}/absent.csv: no such file"),
]


def make(*arguments):
    result = subprocess.run(["make", "--no-print-directory", *arguments],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def check(*paths):
    result = subprocess.run([sys.executable, "checks/model_words.py", *paths],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="module")
def model_words():
    status, output = make(MODEL_WORDS)
    assert status == 0, output
    return MODEL_WORDS


@pytest.mark.parametrize("case, passes, words", WORDS, ids=[case[0] for case in WORDS])
def test_words(model_words, case, passes, words):
    if case == "absent":
        assert not (ROOT / CASES / "absent.csv").exists()
    status, output = make("check-model", f"WORDS={CASES}/{case}.csv")
    assert (status == 0) == passes, output
    assert words in output


def test_model_reads_back_the_pattern(model_words):
    lines = (ROOT / model_words).read_text().splitlines()
    assert lines[0] == "word,row,written,read"
    assert len(lines) == READS + 1
    for line in lines[1:]:
        _, _, written, read = line.split(",")
        assert read == written, line
    status, output = check(model_words)
    assert status == 0, output
    assert f"the model reads back all {READS} words of the pattern" in output


def test_model_reading_one_bit_wrong_fails():
    status, output = check(f"{CASES}/model_wrong.csv")
    assert status == 1
    assert "the model reads word 1 row 3 as fe where ff was written" in output


def test_model_words_missing_fails():
    status, output = check(f"{CASES}/absent.csv", f"{CASES}/right.csv")
    assert status == 1
    assert f"{CASES}/absent.csv: no such file" in output


def test_empty_words_path_fails():
    status, output = make("check-model", "WORDS=")
    assert status != 0
    assert "usage" in output


# 10T MODEL
STEPS = 16


def test_sram10t_model_holds_the_6t_states():
    status, output = make("check-model-sram10t")
    assert status == 0, output
    assert f"model check: sram10t holds the state of the 6T model at all {STEPS} steps" in output


def test_check_model_runs_the_sram10t_steps():
    status, output = make("check-model", f"WORDS={CASES}/right.csv")
    assert status == 0, output
    assert f"sram10t holds the state of the 6T model at all {STEPS} steps" in output


def model_copy(tmp_path):
    for name in ("Makefile", "views/verilog", "benches/sram10t_steps.v"):
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tmp_path / name)
        else:
            (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, tmp_path / name)
    return tmp_path


def make_in(folder, *arguments):
    result = subprocess.run(["make", "--no-print-directory", "-C", folder, *arguments],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def test_sram10t_model_with_swapped_nodes_fails(tmp_path):
    folder = model_copy(tmp_path)
    patch = ROOT / "tests/faults/model_10t_swapped_nodes.patch"
    planted = subprocess.run(["patch", "-p1", "-d", folder, "-i", patch], capture_output=True, text=True, timeout=60)
    assert planted.returncode == 0, planted.stdout + planted.stderr
    status, output = make_in(folder, "check-model-sram10t")
    assert status != 0, output
    assert "sram10t step 2, write 1, leaves Q at 0 and QB at 1, where the rules of sram6t give 1 and 0" in output
    assert f"sram10t leaves a wrong state at 11 of {STEPS} steps" in output


def test_sram10t_model_that_keeps_no_state_fails(tmp_path):
    folder = model_copy(tmp_path)
    model = folder / "views/verilog/sram10t.v"
    model.write_text(model.read_text().replace(".Q(Q), .QB(QB)", ".Q(), .QB()")
                     .replace("endmodule", "    assign Q = 1'b0;\n    assign QB = 1'b1;\nendmodule"))
    status, output = make_in(folder, "check-model-sram10t")
    assert status != 0, output
    assert "step 1, hold before any write, leaves Q at 0 and QB at 1" in output


def test_sram10t_model_missing_fails(tmp_path):
    folder = model_copy(tmp_path)
    (folder / "views/verilog/sram10t.v").unlink()
    status, output = make_in(folder, "check-model-sram10t")
    assert status != 0, output
    assert "sram10t.v" in output


def test_sram10t_model_garbled_fails(tmp_path):
    folder = model_copy(tmp_path)
    model = folder / "views/verilog/sram10t.v"
    model.write_text(model.read_text().replace("endmodule", ""))
    status, output = make_in(folder, "check-model-sram10t")
    assert status != 0, output
    assert "sram10t.v" in output
