# ------------------------------------------------------------------------------
# test_bench_netlist.py    Conversion and leakage decks from the netlist step
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess

import pytest

from lagoon import devices, output
from conftest import ROOT, design_of

BENCHES = ("conversion", "leakage")
PORTS   = "RFP RFN LOIP LOIN LOQP LOQN VG IFP IFN VSS".split()

# -30 dBm available from 100 ohm, split in antiphase over the two sides
TONE_PEAK = math.sqrt(8 * 100 * 1e-3 * 10 ** (-30 / 10)) / 2

LO_PHASES = {"loip": 90, "loin": 270, "loqp": 0, "loqn": 180}


# ==============================================================================
# Netlist step
# ==============================================================================
def make_decks(folder, plan, sizes_tcl=None):
    """Run the Makefile's bench rules in a scratch tree and return the deck texts."""
    (folder / "xschem").symlink_to(ROOT / "xschem")
    build = folder / "build" / plan
    build.mkdir(parents=True)
    if sizes_tcl is None:
        design = design_of(plan)
        description = output.describe(design.plan, design, devices.load_switch_data(),
                                      devices.load_passive_data())
        output.write(build, description)
    else:
        (build / "sizes.tcl").write_text(sizes_tcl)

    targets = [f"build/{plan}/bench/{bench}.sp" for bench in BENCHES]
    environment = dict(os.environ, HOME=str(folder / "home"))
    result = subprocess.run(["make", "-f", str(ROOT / "Makefile"), f"PLAN={plan}",
                             "-o", f"build/{plan}/sizes.tcl", *targets],
                            cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return {bench: (folder / target).read_text() for bench, target in zip(BENCHES, targets)}


def tcl_values(text):
    return dict(re.findall(r"(?m)^set\s+(\S+)\s+(\S+)", text))


@pytest.fixture(scope="module", params=["a", "b"])
def plan_decks(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"bench_{request.param}")
    decks = make_decks(folder, request.param)
    sizes = tcl_values((folder / "build" / request.param / "sizes.tcl").read_text())
    return sizes, decks


# ==============================================================================
# Deck reading
# ==============================================================================
class Deck:
    def __init__(self, text):
        lines = text.splitlines()
        self.title = lines[0]
        cards = [line.strip() for line in lines[1:]]
        cards = [line for line in cards if line and not line.startswith("*")]
        start, end = cards.index(".control"), cards.index(".endc")
        self.control = cards[start + 1:end]
        self.cards = cards[:start] + cards[end + 1:]
        self.params = {}
        for card in self.cards:
            match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)$", card, re.IGNORECASE)
            if match:
                self.params[match.group(1).lower()] = float(match.group(2))
        self.elements = {card.split()[0].lower(): card for card in self.cards if not card.startswith(".")}

    def of_kind(self, letter):
        return {name: card for name, card in self.elements.items() if name.startswith(letter)}

    def sines(self):
        return [name for name, card in self.of_kind("v").items() if "sin(" in card.lower()]

    def sine(self, name, **params):
        """Nodes and (offset, amplitude, frequency, delay, damping, phase) of a sin source."""
        card = self.elements[name]
        words = card.split()
        arguments = re.search(r"sin\((.*)\)", card, re.IGNORECASE).group(1).split()
        scope = {"vdd": 1.2, **self.params, **params}
        values = [evaluate(argument, scope) for argument in arguments]
        return words[1].lower(), words[2].lower(), values


def evaluate(argument, scope):
    expression = argument.strip("{}")
    return float(eval(expression, {"__builtins__": {}}, scope))


def frame_numbers(control):
    """STOP and SETTLE of every tran line, in seconds."""
    scale = {"n": 1e-9, "p": 1e-12}
    times = []
    for line in control:
        words = line.split()
        if words[0] == "tran":
            step, stop, settle, maximum = (float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)
                                           for word in words[1:])
            # A whole number of steps, near 5 ps, spans one frame
            frame = stop - settle
            assert step == pytest.approx(frame / round(frame / 5e-12), rel=1e-9) and maximum == step
            times.append((stop, settle))
    return times


# ==============================================================================
# Both decks
# ==============================================================================
@pytest.mark.parametrize("bench", BENCHES)
def test_deck_is_plain(plan_decks, bench):
    deck = Deck(plan_decks[1][bench])
    assert deck.title.startswith("*")
    for card in deck.cards + deck.control:
        assert not re.match(r"\.(lib|temp|include|inc|subckt|ends|option)\b", card, re.IGNORECASE), card
    assert "vdd" not in deck.params


@pytest.mark.parametrize("bench", BENCHES)
def test_one_downconverter_with_ports_in_order(plan_decks, bench):
    deck = Deck(plan_decks[1][bench])
    instances = [card.split() for card in deck.of_kind("x").values()]
    assert len(instances) == 1
    words = instances[0]
    assert words[-1] == "downconverter"
    nets = dict(zip(PORTS, words[1:-1]))
    assert len(words) == len(PORTS) + 2
    assert nets == {"RFP": "rfp", "RFN": "rfn", "LOIP": "loip", "LOIN": "loin", "LOQP": "loqp",
                    "LOQN": "loqn", "VG": "vg", "IFP": "ifp", "IFN": "ifn", "VSS": "0"}


@pytest.mark.parametrize("bench", BENCHES)
def test_lo_drive(plan_decks, bench):
    sizes, decks = plan_decks
    deck = Deck(decks[bench])
    resistors = {tuple(card.split()[1:3]): card.split()[3] for card in deck.of_kind("r").values()}
    found = {}
    for name in deck.sines():
        plus, minus, values = deck.sine(name)
        if values[2] != float(sizes["lo_freq"]):
            continue
        assert minus == "0"
        pins = [b for (a, b), value in resistors.items() if a == plus and value == "50"]
        assert len(pins) == 1
        found[pins[0]] = values
    assert set(found) == set(LO_PHASES)
    for pin, values in found.items():
        assert values[0] == 0 and values[1] == pytest.approx(0.6)
        assert values[5] == LO_PHASES[pin]

    # The drive follows the corner's supply
    for name in deck.sines():
        if deck.sine(name)[2][2] == float(sizes["lo_freq"]):
            assert deck.sine(name, vdd=1.08)[2][1] == pytest.approx(0.54)


@pytest.mark.parametrize("bench", BENCHES)
def test_gate_bias_and_if_loads(plan_decks, bench):
    sizes, decks = plan_decks
    deck = Deck(decks[bench])
    bias = [card.split() for card in deck.of_kind("v").values() if card.split()[1] == "vg"]
    assert len(bias) == 1 and bias[0][2] == "0" and bias[0][3] == "dc"
    for vdd in (1.08, 1.2, 1.32):
        assert evaluate(bias[0][4], {"vdd": vdd}) == pytest.approx(float(sizes["vg_fraction"]) * vdd)
    loads = sorted(card.split()[1:4] for card in deck.of_kind("c").values() if card.split()[3] == "50f")
    assert loads == [["ifn", "0", "50f"], ["ifp", "0", "50f"]]


@pytest.mark.parametrize("bench", BENCHES)
def test_one_frame_after_two(plan_decks, bench):
    sizes, decks = plan_decks
    frame = 1 / float(sizes["frame_freq"])
    times = frame_numbers(Deck(decks[bench]).control)
    assert times and all(stop == pytest.approx(3 * frame, rel=1e-9) and settle == pytest.approx(2 * frame, rel=1e-9)
                         for stop, settle in times)


# ==============================================================================
# RF source
# ==============================================================================
def rf_chain(deck, side):
    """Tone sources from ground to rf_sSIDE, then 50 ohm and 100 pF into the pin."""
    sources = {}
    for name in deck.sines():
        plus, minus, _ = deck.sine(name)
        sources[plus] = (name, minus)
    image_name, ground = sources[f"rf_s{side}"]
    rf_name, ground = sources[ground]
    assert ground == "0"
    resistor = [card.split() for card in deck.of_kind("r").values() if card.split()[1] == f"rf_s{side}"]
    assert len(resistor) == 1 and resistor[0][3] == "50"
    capacitor = [card.split() for card in deck.of_kind("c").values() if card.split()[1] == resistor[0][2]]
    assert len(capacitor) == 1 and capacitor[0][2:4] == [f"rf{side}", "100p"]
    return rf_name, image_name


@pytest.mark.parametrize("bench", BENCHES)
def test_rf_source_chain(plan_decks, bench):
    sizes, decks = plan_decks
    deck = Deck(decks[bench])
    for side in "pn":
        rf_name, image_name = rf_chain(deck, side)
        assert deck.sine(rf_name)[2][2] == float(sizes["rf_freq"])
        assert deck.sine(image_name)[2][2] == float(sizes["image_freq"])


@pytest.mark.parametrize("tone, frequency", [("tone_rf", "rf_freq"), ("tone_image", "image_freq")])
def test_tones_in_antiphase(plan_decks, tone, frequency):
    sizes, decks = plan_decks
    deck = Deck(decks["conversion"])
    silent = {"tone_rf": 0, "tone_image": 0}
    waves = []
    for side in "pn":
        name = rf_chain(deck, side)[0 if tone == "tone_rf" else 1]
        _, _, values = deck.sine(name, **dict(silent, **{tone: 1}))
        assert values[1] == pytest.approx(TONE_PEAK, rel=1e-4)
        assert values[1] == pytest.approx(14.142e-3, abs=1e-6)
        assert deck.sine(name, **silent)[2][1] == 0
        waves.append(values)
    assert waves[1][5] - waves[0][5] == 180


# ==============================================================================
# Control blocks
# ==============================================================================
def test_conversion_runs_rf_then_image(plan_decks):
    sizes, decks = plan_decks
    deck = Deck(decks["conversion"])
    assert deck.params == {"tone_rf": 1, "tone_image": 0}
    saved = "v(ifp) v(ifn) v(rf_sp) v(rf_sn)"
    tran = deck.control[0]
    assert deck.control == [tran, "linearize", f"wrdata rf.txt {saved}",
                            "alterparam tone_rf = 0", "alterparam tone_image = 1", "reset",
                            tran, "linearize", f"wrdata image.txt {saved}"]


def test_leakage_runs_lo_alone(plan_decks):
    sizes, decks = plan_decks
    deck = Deck(decks["leakage"])
    assert deck.params == {"tone_rf": 0, "tone_image": 0}
    assert deck.control[1:] == ["linearize", "wrdata leakage.txt v(ifp) v(ifn) v(loip)"]
    assert len(deck.control) == 3


# ==============================================================================
# A frame that is not a whole number of nanoseconds
# ==============================================================================
def test_frame_of_sixty_megahertz(tmp_path):
    design = design_of("a")
    description = output.describe(design.plan, design, devices.load_switch_data(), devices.load_passive_data())
    text = re.sub(r"(?m)^set frame_freq\s+\S+", "set frame_freq 60000000", output.tcl_text(description))
    decks = make_decks(tmp_path, "t", text)
    for bench in BENCHES:
        for stop, settle in frame_numbers(Deck(decks[bench]).control):
            assert stop - settle == pytest.approx(1 / 60e6, rel=1e-10)
            assert stop == pytest.approx(3 / 60e6, rel=1e-10)
