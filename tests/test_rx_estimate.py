# ------------------------------------------------------------------
# test_rx_estimate.py    pad capacitance at 1.1 V against a hand estimate
# ------------------------------------------------------------------

import ast
import operator
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import command
import pad
import rx_input
from tpad import spice

EXTRACTED = ROOT / "build" / "extracted" / "tp_pad_tol25.spice"
SMALL     = ROOT / "tests" / "cases" / "rx_estimate_small.spice"
CELL      = "tp_pad_tol25"

EPSILON_0 = 8.8541878128e-12
LEVEL     = 1.1
VDD       = 1.2

# measured over estimate
BAND      = (0.7, 1.4)

# kit device to its PSP model card
MODELS = {
    "sg13_lv_nmos": ("sg13g2_lv_nmos_psp", "n"),
    "sg13_lv_pmos": ("sg13g2_lv_pmos_psp", "p"),
}

# body nets in receive mode with PAD at or below VDD (architecture, 2.2)
BODY_LEVELS = {"vss": 0.0, "vdd": VDD, "nw": VDD}

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}


class EstimateError(RuntimeError):
    pass


# ==================================================================
# SPICE text
# ==================================================================

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise EstimateError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def joined_lines(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


ARITHMETIC = {
    ast.Add:  operator.add,
    ast.Sub:  operator.sub,
    ast.Mult: operator.mul,
    ast.Div:  operator.truediv,
    ast.USub: operator.neg,
    ast.UAdd: operator.pos,
}


def evaluate(text, names):
    """A model card value: a number, or a quoted expression of numbers and names."""
    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise EstimateError(f"{text}: {node.id} has no value")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in ARITHMETIC:
            return ARITHMETIC[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in ARITHMETIC:
            return ARITHMETIC[type(node.op)](walk(node.operand))
        raise EstimateError(f"cannot evaluate {text}")

    try:
        tree = ast.parse(text.strip("'").strip(), mode="eval")
    except SyntaxError:
        raise EstimateError(f"cannot read {text}") from None
    return walk(tree.body)


# ==================================================================
# Kit parameters
# ==================================================================

def model_card(path, model):
    """Parameter name to its text, from one .model card."""
    for line in joined_lines(path):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".model" and words[1] == model:
            return {name.lower(): value for name, value in
                    re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line)}
    raise EstimateError(f"{path} has no model {model}")


def corner_parameters(path, section):
    """Parameter values of one .LIB section of the corner file."""
    values = {}
    inside = False
    for line in joined_lines(path):
        words = line.split()
        if len(words) > 1 and words[0].upper() == ".LIB" and words[1] == section:
            inside = True
        elif inside and words and words[0].upper() == ".ENDL":
            return values
        elif inside and words and words[0].lower() == ".param":
            name, _, value = " ".join(words[1:]).partition("=")
            values[name.strip()] = spice_number(value.strip())
    raise EstimateError(f"{path} has no section {section}")


@dataclass(frozen=True)
class Juncap:
    cjorbot:  float
    cjorsti:  float
    cjorgat:  float
    vbirbot:  float
    vbirsti:  float
    vbirgat:  float
    pbot:     float
    psti:     float
    pgat:     float
    swjuncap: float
    epsroxo:  float
    toxo:     float
    lov:      float


def device_parameters(card, corner, instance):
    names = dict(corner, **instance)
    fields = Juncap.__dataclass_fields__
    missing = [name for name in fields if name not in card]
    if missing:
        raise EstimateError(f"the model card has no {', '.join(missing)}")
    return Juncap(**{name: evaluate(card[name], names) for name in fields})


# ==================================================================
# Extracted netlist
# ==================================================================

@dataclass(frozen=True)
class Terminal:
    device:    str
    model:     str
    area:      float
    perimeter: float
    width:     float
    body:      str
    instance:  tuple


def read_cell(path):
    """Terminals of devices on PAD, and capacitors on PAD, of the cell's subcircuit."""
    terminals, capacitors = [], []
    inside = False
    for line in joined_lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == CELL:
            inside = True
        elif head == ".ends" and inside:
            return terminals, capacitors
        elif not inside:
            continue
        elif head.startswith("x") and len(words) >= 6:
            drain, _, source, body, model = words[1:6]
            parameters = dict(word.lower().split("=", 1) for word in words[6:])
            for net, side in ((drain, "d"), (source, "s")):
                if net != "PAD":
                    continue
                if model not in MODELS:
                    raise EstimateError(f"{words[0]} on PAD is a {model}, which has no model card here")
                multiplier = spice_number(parameters.get("m", "1"))
                instance = tuple(sorted((name, spice_number(value)) for name, value in parameters.items()
                                        if name in ("pre_layout", "ng", "w", "l")))
                terminals.append(Terminal(
                    words[0], model,
                    multiplier * spice_number(parameters[f"a{side}"]),
                    multiplier * spice_number(parameters[f"p{side}"]),
                    multiplier * spice_number(parameters["w"]),
                    body, instance))
        elif head.startswith("c") and len(words) == 4:
            if "PAD" in words[1:3] and words[1] != words[2]:
                capacitors.append(spice_number(words[3]))
        else:
            raise EstimateError(f"{path}: cannot read {line!r}")
    raise EstimateError(f"{path} has no subcircuit {CELL}")


# ==================================================================
# Estimate
# ==================================================================

def depletion(reverse, built_in, grading):
    return (1 + reverse / built_in) ** -grading


def terminal_capacitance(terminal, parameters):
    """Drain or source junction at its bias with PAD at 1.1 V, and the gate overlap on that side.

    The junction parameters are taken at their reference temperature.
    """
    _, polarity = MODELS[terminal.model]
    body = terminal.body.lower()
    if body not in BODY_LEVELS:
        raise EstimateError(f"{terminal.device} has its body on {terminal.body}, whose level is not known")
    reverse = LEVEL - BODY_LEVELS[body] if polarity == "n" else BODY_LEVELS[body] - LEVEL

    # swjuncap 3 counts the gate edge inside the perimeter
    if parameters.swjuncap != 3:
        raise EstimateError(f"swjuncap is {parameters.swjuncap:g}, not 3")
    sidewall = terminal.perimeter - terminal.width
    junction = (parameters.cjorbot * terminal.area * depletion(reverse, parameters.vbirbot, parameters.pbot)
                + parameters.cjorsti * sidewall * depletion(reverse, parameters.vbirsti, parameters.psti)
                + parameters.cjorgat * terminal.width * depletion(reverse, parameters.vbirgat, parameters.pgat))
    overlap = EPSILON_0 * parameters.epsroxo / parameters.toxo * parameters.lov * terminal.width
    return junction, overlap


def estimate(netlist, models):
    terminals, capacitors = read_cell(netlist)
    corner = corner_parameters(models / "cornerMOSlv.lib", "mos_tt")
    cards = {device: model_card(models / "sg13g2_moslv_parm.lib", card) for device, (card, _) in MODELS.items()}

    junctions = overlaps = 0.0
    for terminal in terminals:
        parameters = device_parameters(cards[terminal.model], corner, dict(terminal.instance))
        junction, overlap = terminal_capacitance(terminal, parameters)
        junctions += junction
        overlaps += overlap
    return {"wiring": sum(capacitors), "junctions": junctions, "overlaps": overlaps}


# ==================================================================
# Reading the netlist
# ==================================================================

def test_small_cell_terminals_and_capacitors():
    terminals, capacitors = read_cell(SMALL)
    assert [(terminal.device, terminal.area, terminal.perimeter, terminal.width, terminal.body)
            for terminal in terminals] == [
        ("X0", pytest.approx(1.36e-12), pytest.approx(8.68e-6), pytest.approx(4e-6), "VSS"),
        ("X1", pytest.approx(0.95e-12), pytest.approx(5.38e-6), pytest.approx(5e-6), "nw"),
    ]
    assert sorted(capacitors) == [pytest.approx(10e-15), pytest.approx(25e-15)]


def test_unread_line_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(SMALL.read_text().replace("C2 ", "R2 "))
    with pytest.raises(EstimateError):
        read_cell(path)


def test_cell_missing_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(SMALL.read_text().replace(CELL, "other"))
    with pytest.raises(EstimateError):
        read_cell(path)


def test_device_without_model_card_on_pad_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(SMALL.read_text().replace("PAD pg VDD nw sg13_lv_pmos", "PAD pg VDD nw sg13_hv_pmos"))
    with pytest.raises(EstimateError):
        read_cell(path)


def test_body_of_unknown_level_fails():
    terminal = Terminal("X9", "sg13_lv_pmos", 1e-12, 5e-6, 4e-6, "net_12", ())
    with pytest.raises(EstimateError):
        terminal_capacitance(terminal, None)


def test_expression_with_unknown_name_fails():
    with pytest.raises(EstimateError):
        evaluate("'2.2e-09*sg13g2_lv_nmos_toxo'", {})
    assert evaluate("'2.9423e-08 -((1-pre_layout)*9e-09 )'", {"pre_layout": 0.0}) == pytest.approx(2.0423e-8)


# ==================================================================
# Second opinion
# ==================================================================

def test_capacitance_at_1v1_against_hand_estimate(tmp_path):
    assert EXTRACTED.is_file(), f"no {EXTRACTED}; run signoff extract signoff/tp.toml {CELL}"
    models = spice.kit_path("libs.tech", "ngspice", "models")
    parts = estimate(EXTRACTED, models)
    expected = sum(parts.values())

    setting = pad.Setting(command.kit_header(tmp_path / "header.spice"), EXTRACTED, tmp_path, VDD)
    measured = rx_input.ramps(setting)["cap_1v1_pf"] * 1e-12

    shown = ", ".join(f"{name} {value * 1e15:.1f} fF" for name, value in parts.items())
    ratio = measured / expected
    assert BAND[0] <= ratio <= BAND[1], (f"measured {measured * 1e15:.1f} fF against an estimate of "
                                         f"{expected * 1e15:.1f} fF ({shown})")
