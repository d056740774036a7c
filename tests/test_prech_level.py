import math
import re
from pathlib import Path

import pytest

import standin

ROOT = Path(__file__).resolve().parent.parent
EXCERPT = ROOT / "tests" / "fixtures" / "process_spec" / "nmos_vtn.txt"
STANDIN = standin.STANDIN_SLOW
DAND2 = standin.DAND2
DECKS = [DAND2, standin.DOR2]

# LEVEL FROM THE SPECIFICATION
ROWS = ("VTN10x013", "VTN10x10", "VTN015x013")
SHORT_CHANNEL_UM = 0.13
MARGIN_V = 0.1
TOLERANCE_V = 1e-3

# Worked by hand: VTN015x013 (0.40 V) is below VTN10x013 (0.43 V), and VTN10x10 is long channel.
HAND_ROW = "VTN015x013"
HAND_LEVEL_V = 0.30

ROW = re.compile(r"^\s*(VTN\w+)\s+V\s+([\d.]+)\s+[\d.]+\s+[\d.]+\s+\S+\s+WxL = ([\d.]+) x ([\d.]+) µm²\s*$")

# MEASURE OF THE DECK
PRECH_MEASURE = "meas tran prech trig v(clk1) val=$&half fall=1 targ v(y1) val=$&low_level fall=1"
MEASURE_SOURCES = (".csparam supply = {vdd}", ".csparam low_level = {low_level}", "let half = supply / 2")

# STAND-IN RC
# y1 falls as 1.2 V * exp(-t / 100 ps) from the 50 % point of clk1: 138.63 ps to 0.30 V, 69.31 ps to 0.6 V.
# The deck's 1 ps run of held_sharp reads 0.35 ps above the first figure.
SUPPLY_V = standin.SUPPLY_V
TAU_PS = 100.0
STANDIN_TOLERANCE_PS = 3.0
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def thresholds(text, names=ROWS):
    """Channel length in um and Min in V of each VTN row of the excerpt."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = ROW.match(line)
        if match is None:
            raise ValueError(f"unparsable row in the excerpt: {line.strip()!r}")
        found[match[1]] = (float(match[4]), float(match[2]))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"rows missing from the excerpt: {', '.join(missing)}")
    return found


def expected_level(rows):
    """The row with the least short-channel Min, and that Min less the margin."""
    short = {name: minimum for name, (length, minimum) in rows.items() if math.isclose(length, SHORT_CHANNEL_UM)}
    if not short:
        raise ValueError(f"no row at L = {SHORT_CHANNEL_UM} um")
    name = min(short, key=short.get)
    return name, short[name] - MARGIN_V


def normalised(text):
    return [" ".join(line.split()) for line in text.splitlines()]


def check_level(text, expected_v):
    values = re.findall(r"^\.param\s+low_level\s*=\s*(.+?)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"expected one .param low_level, found {len(values)}")
    try:
        level = float(values[0])
    except ValueError:
        raise ValueError(f"low_level is {values[0]}, not a level in volts") from None
    if abs(level - expected_v) > TOLERANCE_V:
        raise ValueError(f"low_level is {level} V, not {expected_v:.3f} V")


def check_prech_measure(text):
    lines = normalised(text)
    measures = [line for line in lines if re.match(r"meas tran prech ", line, re.IGNORECASE)]
    if len(measures) != 1:
        raise ValueError(f"expected one t_prech measure, found {len(measures)}")
    measure = re.sub(r"\s*=\s*", "=", measures[0]).lower()
    if measure != PRECH_MEASURE:
        raise ValueError(f"t_prech is measured as '{measures[0]}'")
    for source in MEASURE_SOURCES:
        if source not in lines:
            raise ValueError(f"'{source}' is not in the deck")


def specified_level():
    return expected_level(thresholds(EXCERPT.read_text(encoding="utf-8")))


# EXCERPT
def test_excerpt_gives_the_hand_level():
    name, level = specified_level()
    assert name == HAND_ROW
    assert level == pytest.approx(HAND_LEVEL_V, abs=1e-9)


def test_excerpt_without_vtn015x013_gives_0_33_v():
    text = "".join(line for line in EXCERPT.read_text(encoding="utf-8").splitlines(keepends=True)
                   if HAND_ROW not in line)
    with pytest.raises(ValueError, match=HAND_ROW):
        thresholds(text)
    name, level = expected_level(thresholds(text, names=ROWS[:2]))
    assert name == "VTN10x013"
    assert level == pytest.approx(0.33, abs=1e-9)


def test_garbled_row_fails():
    text = EXCERPT.read_text(encoding="utf-8").replace("0.43", "O.43")
    with pytest.raises(ValueError, match="unparsable row"):
        thresholds(text)


# DECKS
@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.stem)
def test_low_level_is_the_specified_level(deck):
    _, level = specified_level()
    check_level(deck.read_text(), level)


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.stem)
def test_prech_runs_from_clk1_to_y1_at_low_level(deck):
    check_prech_measure(deck.read_text())


@pytest.mark.parametrize("value", ["{vdd/2}", "0.33"])
def test_moved_level_fails(value):
    deck = DAND2.read_text()
    assert ".param low_level = 0.30\n" in deck
    with pytest.raises(ValueError, match="low_level"):
        check_level(deck.replace(".param low_level = 0.30\n", f".param low_level = {value}\n"), HAND_LEVEL_V)


@pytest.mark.parametrize("old, new", [("TARG v(y1)", "TARG v(y2)"), ("TRIG v(clk1)", "TRIG v(clk2)"),
                                      ("VAL=$&low_level FALL=1", "VAL=$&half FALL=1"),
                                      (".csparam low_level = {low_level}", ".csparam low_level = {vdd/2}")])
def test_moved_measure_fails(old, new):
    deck = DAND2.read_text()
    assert deck.count(old) == 1
    with pytest.raises(ValueError):
        check_prech_measure(deck.replace(old, new))


# STAND-IN
def standin_prech_ps(folder, deck_text):
    _, text = standin.run(folder, standin.Job(0.0, deck_text, standin=STANDIN))

    # Only the first reference run matters here, so a hold search that stops later is no failure.
    printed = dict(FIGURE.findall(text))
    assert "t_prech_held_sharp_ps" in printed, f"no t_prech was printed:\n{text[-2000:]}"
    return float(printed["t_prech_held_sharp_ps"])


def test_prech_on_the_slow_standin_crosses_the_level(tmp_path):
    t_prech_ps = standin_prech_ps(tmp_path, DAND2.read_text())
    at_level_ps = TAU_PS * math.log(SUPPLY_V / HAND_LEVEL_V)
    at_half_ps = TAU_PS * math.log(2)
    assert t_prech_ps == pytest.approx(at_level_ps, abs=STANDIN_TOLERANCE_PS), (t_prech_ps, at_level_ps)
    assert abs(t_prech_ps - at_half_ps) > 10 * STANDIN_TOLERANCE_PS


def test_slow_standin_tells_half_supply_apart(tmp_path):
    deck = DAND2.read_text().replace(".param low_level = 0.30\n", ".param low_level = {vdd/2}\n")
    t_prech_ps = standin_prech_ps(tmp_path, deck)
    assert t_prech_ps == pytest.approx(TAU_PS * math.log(2), abs=STANDIN_TOLERANCE_PS)
    assert abs(t_prech_ps - TAU_PS * math.log(SUPPLY_V / HAND_LEVEL_V)) > 10 * STANDIN_TOLERANCE_PS
