import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = "tests/cases/decks"
CLEAN = f"{DECKS}/clean.spice"

# Each bad deck, the line of its fault and text that its one finding must hold
BAD = [
    ("temp", 6, ".temp 85"),
    ("lib", 6, ".lib cornerMOSlv.lib"),
    ("param_vdd", 6, ".param VDD = 1.2"),
    ("param_list", 6, "vdd=1.2"),
    ("cace", 6, "CACE{vdd}"),
    ("supply_literal", 5, "source Vdd holds the literal value 1.2 instead of {vdd}"),
    ("pulse_literal", 6, "source Vwl holds the literal value 1.2 in PULSE"),
    ("pwl_literal", 6, "source Vbl holds the literal value 1.2 in PWL"),
    ("option_temp", 7, "option temp=85"),
]

# Single cards after a title line, and whether the lint must pass them
CARDS = [
    ("V1 a 0 dc 1.2", False),
    ("V1 a 0 DC=1.2", False),
    ("V1 a 0 1.2;comment", False),
    ("V1 a 0 PWL(0 0 1n 0.6)", False),
    (".param wl_rise=50p vdd=1.2", False),
    (".options temp=85", False),
    (".control\nset temp = 85\n.endc", False),
    ("V1 a 0 0.0", True),
    ("V1 a 0 dc 0V ac 1", True),
    ("V1 a 0 PULSE(0 {0.5*vdd} 1n) $ 1.2 V at tt", True),
    ("V1 a 0 PWL(0 0 1n {vdd/2}) r=0", True),
    ("I1 a 0 1.2", True),
    ("Ebuffer a 0 b 0 1.2", True),
    (".param half={vdd/2}", True),
    (".control\noption tnom=27\n.endc", True),
    ("* .temp 85 in a comment", True),
]


def lint(*decks):
    result = subprocess.run([sys.executable, "checks/deck_lint.py", *map(str, decks)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def test_clean_deck_passes():
    status, output = lint(CLEAN)
    assert status == 0, output
    assert output == f"deck lint: {CLEAN} clean\n"


@pytest.mark.parametrize("name, line, text", BAD, ids=[case[0] for case in BAD])
def test_bad_deck_fails(name, line, text):
    deck = f"{DECKS}/{name}.spice"
    status, output = lint(deck)
    assert status == 1, output
    findings = output.splitlines()
    assert len(findings) == 1, output
    assert findings[0].startswith(f"{deck}:{line}: ") and text in findings[0], output


@pytest.mark.parametrize("card, clean", CARDS)
def test_card(card, clean, tmp_path):
    deck = tmp_path / "card.spice"
    deck.write_text(f"card probe\n{card}\n")
    status, output = lint(deck)
    assert status == (0 if clean else 1), output
    assert clean or (output.startswith(f"{deck}:") and output.count("\n") == 1), output


@pytest.mark.parametrize("text", ["", "\nV1 a 0 {vdd}\n"], ids=["empty", "blank title"])
def test_deck_without_title_fails(text, tmp_path):
    deck = tmp_path / "untitled.spice"
    deck.write_text(text)
    status, output = lint(deck)
    assert status == 1, output
    assert output.startswith(f"{deck}:1: no title line"), output


def test_missing_deck_fails(tmp_path):
    status, output = lint(tmp_path / "absent.spice")
    assert status == 1, output
    assert f"{tmp_path / 'absent.spice'}:0: cannot read the deck" in output


def test_second_bad_deck_fails():
    bad = f"{DECKS}/temp.spice"
    status, output = lint(CLEAN, bad)
    assert status == 1, output
    assert output.splitlines() == [f"deck lint: {CLEAN} clean",
                                   f'{bad}:6: forbidden ".temp 85", the sign-off sets the temperature']
