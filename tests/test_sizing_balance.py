# Quasi-circulator balance prediction against ngspice

import cmath
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from bitrfcells.blocks.qcirc import sizing

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
FREQUENCIES = (1.5e9, 2.7e9)
RESULTS = "results.txt"
NODES = ("b1", "b2", "nd", "n2", "p2", "e2")

# Tolerances of the prediction against ngspice
# The phase cannot be held much tighter, because the model leaves out the followers' base-emitter capacitance,
# which turns about 1.8 degrees of eps at 2.7 GHz.
MAGNITUDE_TOLERANCE = 0.03
PHASE_TOLERANCE = 2.5
S22_TOLERANCE = 0.02

# Tolerances with that capacitance cancelled in the deck
CANCELLED_MAGNITUDE_TOLERANCE = 0.005
CANCELLED_PHASE_TOLERANCE = 0.5


@pytest.fixture(scope="module")
def sized():
    print("\nsizing the block", flush=True)
    start = time.monotonic()
    design, _, stacks, responses, _ = sizing.run()
    print(f"sized in {time.monotonic() - start:.1f} s", flush=True)
    return design, stacks, responses


@pytest.fixture(scope="module")
def chosen(sized):
    design, stacks, responses = sized

    # Take the corner of largest predicted error at the top of the band
    def error(stack):
        return abs(sizing.response(design, stack, FREQUENCIES[-1]).e_input)

    stack = max(stacks, key=error)
    for name, response_list in responses.items():
        print(f"{name}: predicted abs(e_input) " + ", ".join(f"{abs(found.e_input):.4f} at {found.frequency / 1e9:g} GHz"
                                                           for found in response_list), flush=True)
    print(f"chosen corner {stack.corner.name}", flush=True)
    return design, stack


# Model pieces, recomputed from the device table

def input_admittance(design, stack, frequency):
    """The transconductor input admittance of response(), from the device table."""
    corner, omega = stack.corner, 2 * math.pi * frequency
    current, emitters = stack.currents["g1"], design.transistors["transconductor"].emitters
    emitter_resistance, beta = corner.emitter_resistance(current, emitters), corner.beta(current, emitters)
    base_emitter, base_collector = corner.input_capacitances(current, emitters)
    degeneration = design.r("reg", corner) + 1 / (1j * omega * design.c("ceg", corner))
    differential = 1 / (1 / degeneration + 4 / design.r("r2", corner))
    return (1 / design.r("rbg", corner) + 1 / ((beta + 1) * (emitter_resistance + differential))
            + 1j * omega * (base_collector + base_emitter * emitter_resistance / (emitter_resistance + differential)))


def follower_impedance(design, stack, frequency):
    """The follower source impedance of response(), from the device table."""
    corner, omega = stack.corner, 2 * math.pi * frequency
    current, emitters = stack.currents["port_follower"], design.transistors["follower"].emitters
    behind = 1 / (1 / design.r("rbf", corner) + 1 / (design.r("rc", corner) + 1 / (1j * omega * design.c("cc", corner))))
    return corner.emitter_resistance(current, emitters) + behind / (corner.beta(current, emitters) + 1)


# Deck

def number(value):
    return f"{value:.12g}"


def deck(design, stack, frequency, drive, cancelled=False):
    """The followers, port 2 side and dummy side at `frequency`, with AC drives (port follower, dummy, port 2)."""
    corner = stack.corner
    omega = 2 * math.pi * frequency
    r = {name: number(design.r(name, corner)) for name in design.resistors}
    c = {name: number(design.c(name, corner)) for name in design.capacitors}
    admittance = input_admittance(design, stack, frequency)
    follower = design.transistors["follower"]
    lines = [f"* qcirc follower balance at {corner.name}, {frequency / 1e9:g} GHz",
             f".lib {MODELS}/models/cornerHBT.lib hbt_{corner.table['hbt']}",
             f".temp {number(corner.temp)}",
             "",
             f"Vdd vdd 0 dc {number(corner.vdd)}"]

    # Add each follower, driven through the balun collector network
    for side, emitter, current, ac in (("2", "e2", "port_follower", drive[0]), ("d", "ed", "dummy_follower", drive[1])):
        lines += ["",
                  f"Vdrive{side} drive{side} 0 dc 0 ac {number(ac)}",
                  f"Rc{side} drive{side} collector{side} {r['rc']}",
                  f"Cc{side} collector{side} base{side} {c['cc']}",
                  f"Rbf{side} vdd base{side} {r['rbf']}",
                  f"Isink{side} {emitter} 0 dc {number(stack.currents[current])}"]
        lines += [f"Xfollower{side}_{index} vdd base{side} {emitter} 0 npn13G2 Nx={follower.nx}"
                  for index in range(follower.instances)]

        # The kit model cannot drop its own capacitance, so an ideal negative capacitor of the device
        # table's base-emitter value is placed across the follower instead.
        if cancelled:
            base_emitter, _ = corner.input_capacitances(stack.currents[current], follower.emitters)
            lines.append(f"Ccancel{side} base{side} {emitter} {number(-base_emitter)}")

    # Add the port 2 side and the dummy side
    input_resistance, input_capacitance = number(1 / admittance.real), number(admittance.imag / omega)
    lines += ["",
              f"Rs2 e2 n2 {r['rs2']}",
              f"Cb2 n2 p2 {c['cb2']}",
              f"Rport p2 port {number(sizing.PORT)}",
              f"Vport port 0 dc 0 ac {number(drive[2])}",
              f"Rbo n2 g2 {r['rbo']}",
              f"Cg2 g2 b2 {c['cg']}",
              f"Rinput2 b2 0 {input_resistance}",
              f"Cinput2 b2 0 {input_capacitance}",
              "",
              f"Rsd ed dl {r['rs2']}",
              f"Cbd dl dr {c['cb2']}",
              f"Rd dr 0 {r['rd']}",
              f"Rup ed nd {r['rup']}",
              f"Rlo nd dlo {r['rlo']}",
              f"Clo dlo 0 {c['clo']}",
              f"Cg1 nd b1 {c['cg']}",
              f"Rinput1 b1 0 {input_resistance}",
              f"Cinput1 b1 0 {input_capacitance}",
              "",
              ".control",
              "set num_threads=1",
              "set numdgt=12",
              "op",
              f"print v(base2) v(e2) > {RESULTS}",
              f"ac lin 1 {number(frequency)} {number(frequency)}"]
    for node in NODES:
        lines += [f"let {node}_real = real(v({node}))", f"let {node}_imaginary = imag(v({node}))",
                  f"print {node}_real {node}_imaginary >> {RESULTS}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, text):
    """Run one deck in `folder`; return its printed values by name."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                            env={**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(PDK_ROOT), "OMP_NUM_THREADS": "1"})
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.lstrip().startswith("Error")]
    assert result.returncode == 0 and not errors, result.stdout[-2000:] + result.stderr[-2000:]
    return {match[1]: float(match[2])
            for match in re.finditer(r"^(\S+) = (\S+)$", (folder / RESULTS).read_text(), re.MULTILINE)}


def measure(folder, design, stack, frequency, cancelled=False):
    """ngspice's e_input, e_nodes, S22, eps and follower source impedance at `frequency`."""
    runs = {}
    for name, drive in (("balance", (1, -1, 0)), ("match", (0, 0, 2))):
        values = simulate(folder / name, deck(design, stack, frequency, drive, cancelled))
        runs[name] = {node: complex(values[f"{node}_real"], values[f"{node}_imaginary"]) for node in NODES}
        runs[name]["dc"] = (values["v(base2)"], values["v(e2)"])
    balance, match = runs["balance"], runs["match"]

    # Take the follower impedance from the current that port 2 drives into e2
    current = (match["n2"] - match["e2"]) / design.r("rs2", stack.corner)
    s22 = match["p2"] - 1
    e_input = 1 + balance["b1"] / balance["b2"]
    return {"e_input": e_input, "e_nodes": 1 + balance["nd"] / balance["n2"], "s22": s22, "eps": e_input / (1 + s22),
            "follower": match["e2"] / current, "dc": balance["dc"]}


@pytest.fixture(scope="module")
def simulated(chosen, tmp_path_factory):
    design, stack = chosen
    folder = tmp_path_factory.mktemp("balance")
    found = {}
    for frequency in FREQUENCIES:
        for cancelled in (False, True):
            print(f"running ngspice at {frequency / 1e9:g} GHz" + (", follower base-emitter capacitance cancelled"
                                                                 if cancelled else ""), flush=True)
            found[frequency, cancelled] = measure(folder / f"{frequency / 1e9:g}GHz{'_cancelled' * cancelled}",
                                                  design, stack, frequency, cancelled)
    return found


# Reports

def degrees(value):
    return math.degrees(cmath.phase(value))


def relative(found, expected):
    return abs(found) / abs(expected) - 1


def show(label, found, predicted):
    print(f"  {label:9s} ngspice {found:.5f} (abs {abs(found):.5f}, {degrees(found):6.2f} deg), "
          f"predicted {predicted:.5f} (abs {abs(predicted):.5f}, {degrees(predicted):6.2f} deg), "
          f"difference abs {relative(found, predicted) * 100:+.2f} %, {degrees(found / predicted):+.2f} deg", flush=True)


# Tests

def test_chosen_corner_has_a_large_error_and_mismatch(chosen):
    design, stack = chosen
    for frequency in FREQUENCIES:
        predicted = sizing.response(design, stack, frequency)
        print(f"{stack.corner.name} at {frequency / 1e9:g} GHz: predicted abs(e_input) {abs(predicted.e_input):.4f}, "
              f"abs(1 + S22) {abs(1 + predicted.s22):.4f}", flush=True)
        assert abs(predicted.e_input) > 0.02
        assert abs(abs(1 + predicted.s22) - 1) > 0.1


@pytest.mark.parametrize("frequency", FREQUENCIES)
def test_eps_against_ngspice(chosen, simulated, frequency):
    design, stack = chosen
    predicted = sizing.response(design, stack, frequency)
    found = simulated[frequency, False]
    print(f"\n{stack.corner.name} at {frequency / 1e9:g} GHz", flush=True)
    print(f"  follower DC base {found['dc'][0]:.4f} V, emitter {found['dc'][1]:.4f} V in ngspice; "
          f"{stack.nodes['port_follower_base']:.4f} V, {stack.nodes['port_follower_emitter']:.4f} V in the stack",
          flush=True)
    show("e_input", found["e_input"], predicted.e_input)
    show("e_nodes", found["e_nodes"], predicted.e_nodes)
    show("1 + S22", 1 + found["s22"], 1 + predicted.s22)
    show("eps", found["eps"], predicted.eps)
    show("follower", found["follower"], follower_impedance(design, stack, frequency))
    print(f"  abs(S22 difference) {abs(found['s22'] - predicted.s22):.5f}, tolerance {S22_TOLERANCE}", flush=True)
    print(f"  eps tolerance {MAGNITUDE_TOLERANCE * 100:g} % and {PHASE_TOLERANCE:g} deg; dropping 1 + S22 moves "
          f"abs(eps) by {(1 / abs(1 + found['s22']) - 1) * 100:.1f} % and its phase by "
          f"{-degrees(1 + found['s22']):.2f} deg", flush=True)

    # Check that S22 is far enough from 0 to matter
    assert abs(abs(1 + found["s22"]) - 1) > 0.1

    # Compare S22, e_input and eps
    assert abs(found["s22"] - predicted.s22) < S22_TOLERANCE
    assert abs(relative(found["e_input"], predicted.e_input)) < MAGNITUDE_TOLERANCE
    assert abs(relative(found["eps"], predicted.eps)) < MAGNITUDE_TOLERANCE
    assert abs(degrees(found["eps"] / predicted.eps)) < PHASE_TOLERANCE


@pytest.mark.parametrize("frequency", FREQUENCIES)
def test_eps_without_the_match_term_is_caught(chosen, simulated, frequency):
    design, stack = chosen
    predicted = sizing.response(design, stack, frequency)
    found = simulated[frequency, False]

    # Compare ngspice's eps with the predicted e_input alone
    magnitude = relative(found["eps"], predicted.e_input)
    phase = degrees(found["eps"] / predicted.e_input)
    print(f"\n{stack.corner.name} at {frequency / 1e9:g} GHz: ngspice abs(eps) {abs(found['eps']):.5f}, predicted "
          f"abs(e_input) {abs(predicted.e_input):.5f}, difference {magnitude * 100:+.2f} % and {phase:+.2f} deg, "
          f"tolerance {MAGNITUDE_TOLERANCE * 100:g} % and {PHASE_TOLERANCE:g} deg", flush=True)
    assert abs(magnitude) > MAGNITUDE_TOLERANCE
    assert abs(phase) > PHASE_TOLERANCE


@pytest.mark.parametrize("frequency", FREQUENCIES)
def test_follower_base_emitter_capacitance_accounts_for_the_rest(chosen, simulated, frequency):
    design, stack = chosen
    predicted = sizing.response(design, stack, frequency)
    found = simulated[frequency, True]
    print(f"\n{stack.corner.name} at {frequency / 1e9:g} GHz, follower base-emitter capacitance cancelled", flush=True)
    show("e_input", found["e_input"], predicted.e_input)
    show("1 + S22", 1 + found["s22"], 1 + predicted.s22)
    show("eps", found["eps"], predicted.eps)
    show("follower", found["follower"], follower_impedance(design, stack, frequency))
    print(f"  eps tolerance {CANCELLED_MAGNITUDE_TOLERANCE * 100:g} % and {CANCELLED_PHASE_TOLERANCE:g} deg", flush=True)
    assert abs(relative(found["eps"], predicted.eps)) < CANCELLED_MAGNITUDE_TOLERANCE
    assert abs(degrees(found["eps"] / predicted.eps)) < CANCELLED_PHASE_TOLERANCE
