# Quasi-circulator sizing

import contextlib
import copy
import io
import json
import math
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from bitrfcells import rf
from bitrfcells.blocks.qcirc import sizing
from bitrfcells.blocks.qcirc.sizing import Cascode, Corner, Junction, Mos, Response, Sink, Stack, Targets
from bitrfcells.blocks.qcirc.small_signal import Network

TARGETS = Targets(Path("synthetic.toml"), {"signal": {"input_dbm": -10.0}})

# Peak per volt of incident wave over the band; only the largest counts
BAND_PEAKS = (0.5, 1.0, 0.25)


def say(text):
    print(text, flush=True)


def call_main(argv):
    say(f"main {' '.join(map(str, argv))}")
    error = io.StringIO()
    with contextlib.redirect_stderr(error):
        code = sizing.main([str(argument) for argument in argv])
    return code, error.getvalue()


# Synthetic stacks

def stack(corner="slow_cold", sink_drain=0.8, follower_drain=1.0, share=0.99, base_collector=0.0,
          collector_emitter=0.8, base_emitter=0.8, idd=30e-3, mos_top=1.2, cascode_gate=0.7, cascode_drain=0.5,
          cascode_current=1e-3, density=0.5e-3, vdd=1.425):
    """One plain sink, one follower sink, one transistor, one cascode and one resistor string; the follower's unit
    carries `share` at 0.3 V."""
    table = {"nmos_drain": [0.05, 0.3, 1.0, 1.6], "nmos_current": [10e-6, share * 100e-6, 100e-6, 100e-6]}
    return Stack(Corner(corner, vdd, -40.0, table), {}, {},
                 [Sink("cb", "cb_emitter", sink_drain, 3e-3, 30),
                  Sink("port_follower", "port_follower_emitter", follower_drain, 6e-3, 60, low_compliance=True)],
                 [Junction("cb", "cb_collector", base_collector, collector_emitter, base_emitter)], idd,
                 [Mos("g1 fold", 1.2, 0.6, mos_top, mos_top)], [Cascode("g1", cascode_gate, cascode_drain, cascode_current)],
                 {"r4": density})


def responses(*corners):
    return {corner: [Response(frequency, 0j, 0j, 0j, 0j, 0j, 0j, 0j,
                              {"cb_emitter": peak, "port_follower_emitter": peak}, (0j, 0j))
                     for frequency, peak in zip(sizing.BAND, BAND_PEAKS)] for corner in corners}


# Rule, node, value at the limit, and the stack change that moves the margin by `margin`
RULES = {
    "sink_headroom": ("cb_emitter", 0.4, lambda margin: {"sink_drain": 0.5 + margin}),
    "follower_headroom": ("port_follower_emitter", 0.3, lambda margin: {"follower_drain": 0.4 + margin}),
    "follower_compliance": ("port_follower_emitter", 0.95, lambda margin: {"share": 0.95 + margin}),
    "forward_bias": ("cb base to cb_collector", 0.3, lambda margin: {"base_collector": 0.3 - margin}),
    "collector_emitter": ("cb collector to emitter", 1.4, lambda margin: {"collector_emitter": 1.4 - margin}),
    "supply_current": ("VDD", 40e-3, lambda margin: {"idd": 40e-3 - margin}),
    "collector_base": ("cb collector to base", 3.8, lambda margin: {"base_collector": -3.8 + margin}),
    "emitter_base": ("cb emitter to base", 1.0, lambda margin: {"base_emitter": -1.0 + margin}),
    "mos_rating": ("g1 fold terminals", 1.6, lambda margin: {"mos_top": 2.2 - margin}),
    "cascode_saturation": ("g1 cascode gate to drain", 0.0, lambda margin: {"cascode_gate": 0.5 + margin}),
    "cascode_current": ("g1 cascode", 0.5e-3, lambda margin: {"cascode_current": 0.5e-3 + margin}),
    "resistor_current": ("r4 per um of width", 1.2e-3, lambda margin: {"density": 1.2e-3 - margin}),
    "mim_voltage": ("every cap_cmim", 15.0, lambda margin: {"vdd": 15.0 - margin}),
}


# Rules at their limits

@pytest.mark.parametrize("margin", [-0.001, 0.001], ids=["past", "inside"])
@pytest.mark.parametrize("rule", list(RULES))
def test_rule_at_its_limit(rule, margin):
    node, limit, change = RULES[rule]
    found = sizing.checks(TARGETS, [stack(**change(margin))], responses("slow_cold"))
    own = min((check for check in found if check.rule == rule), key=lambda check: check.margin)
    broken = [check for check in found if check.margin < 0]
    say(f"{rule} at {node}: value {own.value:.6g} against {own.limit:.6g}, margin {own.margin:+.6f}, "
        f"broken {[check.rule for check in broken]}")
    assert own.node == node and own.limit == limit
    assert own.margin == pytest.approx(margin, abs=1e-9)
    if margin > 0:
        assert not broken
        return
    assert [check.rule for check in broken] == [rule]
    message = broken[0].message()
    say(f"  message: {message}")
    for word in (f"rule {rule}", f"node {node}", "corner slow_cold", f"{broken[0].value:.4g}"):
        assert word in message


def test_checks_need_slow_cold():
    say("checks without a slow_cold corner must be refused")
    with pytest.raises(sizing.SizingError, match="slow_cold"):
        sizing.checks(TARGETS, [stack("tt")], responses("tt"))


# Worst case of each rule

@pytest.mark.parametrize("order", ["tt_first", "tt_last"])
def test_worst_finds_the_worse_corner(order):
    stacks = [stack("tt", sink_drain=0.55, idd=35e-3, cascode_current=0.8e-3, density=0.9e-3),
              stack("slow_cold", sink_drain=0.52, idd=31e-3, cascode_current=0.6e-3, density=0.7e-3)]
    if order == "tt_last":
        stacks.reverse()
    chosen = sizing.worst(sizing.checks(TARGETS, stacks, responses("tt", "slow_cold")))
    for rule, corner in (("sink_headroom", "slow_cold"), ("supply_current", "tt"), ("cascode_current", "slow_cold"),
                         ("resistor_current", "tt")):
        say(f"{order}: worst {rule} at {chosen[rule].corner}, margin {chosen[rule].margin:.4g}, expected {corner}")
        assert chosen[rule].corner == corner


@pytest.mark.parametrize("order", [("tt", "slow_cold"), ("slow_cold", "tt")], ids=["tt_first", "tt_last"])
def test_worst_takes_the_first_on_a_tie(order):
    chosen = sizing.worst(sizing.checks(TARGETS, [stack(name) for name in order], responses(*order)))
    for rule in ("sink_headroom", "follower_headroom", "forward_bias", "collector_emitter", "supply_current"):
        say(f"tie in {rule}: picked {chosen[rule].corner}, first is {order[0]}")
        assert chosen[rule].corner == order[0]


# Refused inputs

def section(text, key=None, value=None, name="balun"):
    """The targets text with the [`name`] section dropped, or with one of its keys set to `value`."""
    found = re.search(rf"^\[{name}\]\n(?:[^\[\n].*\n)*", text, re.MULTILINE)
    if key is None:
        changed = ""
    else:
        changed = re.sub(rf"^{key} = .*$", f"{key} = {value}", found[0], flags=re.MULTILINE)
        assert changed != found[0], f"no {key} in [{name}]"
    return text[:found.start()] + changed + text[found.end():]


def without_slow_cold(text):
    return re.sub(r"^\[corner\.slow_cold\]\n(?:[^\[\n].*\n)*\n?", "", text, flags=re.MULTILINE)


def short_vbe(text):
    """The device table with the first npn_vbe list, that of tt, one entry short."""
    return re.sub(r"^(npn_vbe = \[.*), [^,\]]+\]$", r"\1]", text, count=1, flags=re.MULTILINE)


def repeated_drain(text):
    """The device table with the first nmos_drain list, that of tt, holding its second voltage twice."""
    return re.sub(r"^(nmos_drain = \[[^,]+, ([^,]+)), [^,]+,", r"\1, \2,", text, count=1, flags=re.MULTILINE)


TARGETS_TEXT = sizing.TARGETS.read_text()
DEVICES_TEXT = sizing.DEVICES.read_text()

# Name, option, text of the file or None for a missing one, and a word the error must hold
REFUSED = [
    ("missing_targets", "--targets", None, "unreadable targets table"),
    ("garbled_targets", "--targets", TARGETS_TEXT.replace("[balun]", "[balun", 1), "unreadable targets table"),
    ("targets_without_balun", "--targets", section(TARGETS_TEXT), "no [balun]"),
    ("current_not_a_number", "--targets", section(TARGETS_TEXT, "current", '"three"'), "'three', not a number"),
    ("negative_rail_drop", "--targets", section(TARGETS_TEXT, "rail_drop_vdd", "-0.001"), "below 0"),
    ("missing_devices", "--devices", None, "unreadable device table"),
    ("devices_without_slow_cold", "--devices", without_slow_cold(DEVICES_TEXT), "no [corner.slow_cold]"),
    ("vbe_shorter_than_current", "--devices", short_vbe(DEVICES_TEXT), "npn_vbe"),
    ("repeated_drain_voltage", "--devices", repeated_drain(DEVICES_TEXT),
     "nmos_drain and nmos_current are not one rising curve"),
]


def test_refused_inputs_are_what_they_claim():
    devices = tomllib.loads(without_slow_cold(DEVICES_TEXT))["corner"]
    say(f"device table copy holds {sorted(devices)}")
    assert "slow_cold" not in devices and len(devices) == len(tomllib.loads(DEVICES_TEXT)["corner"]) - 1
    tt = tomllib.loads(short_vbe(DEVICES_TEXT))["corner"]["tt"]
    say(f"tt of the short copy: {len(tt['npn_vbe'])} npn_vbe against {len(tt['npn_current'])} npn_current")
    assert len(tt["npn_vbe"]) == len(tt["npn_current"]) - 1
    drain = tomllib.loads(repeated_drain(DEVICES_TEXT))["corner"]["tt"]["nmos_drain"]
    say(f"tt of the repeated copy: nmos_drain starts {drain[:4]}")
    assert drain[1] == drain[2] and len(drain) == len(tomllib.loads(DEVICES_TEXT)["corner"]["tt"]["nmos_drain"])
    assert "balun" not in tomllib.loads(section(TARGETS_TEXT))
    assert tomllib.loads(section(TARGETS_TEXT, "current", '"three"'))["balun"]["current"] == "three"


@pytest.mark.parametrize("name, option, text, word", REFUSED, ids=[case[0] for case in REFUSED])
def test_main_refuses(tmp_path, name, option, text, word):
    path = tmp_path / f"{name}.toml"
    if text is not None:
        path.write_text(text)
    code, error = call_main([option, path])
    say(f"{name}: exit {code}, stderr {error.strip()!r}")
    assert code == 1
    assert "sizing: failed:" in error and word in error


# Sink curve of one unit: drain voltages, whether they rise
DRAIN_CURVES = [pytest.param([0.05, 0.3, 0.31, 1.6], True, id="rising"),
                pytest.param([0.05, 0.3, 0.3, 1.6], False, id="repeated"),
                pytest.param([0.05, 0.3, 0.29, 1.6], False, id="falling")]


@pytest.mark.parametrize("drain, rising", DRAIN_CURVES)
def test_curve_must_rise(drain, rising):
    corner = Corner("tt", 1.5, 27.0, {"nmos_drain": drain, "nmos_current": [10e-6, 90e-6, 95e-6, 100e-6]})
    if rising:
        current = corner.sink(1, 1.0)
        say(f"nmos_drain {drain}: taken, {current * 1e6:.3f} uA at 1 V")
        assert current == pytest.approx(95e-6 + 5e-6 * 0.69 / 1.29, rel=1e-9)
        return
    with pytest.raises(sizing.SizingError, match="nmos_drain and nmos_current are not one rising curve") as error:
        corner.sink(1, 1.0)
    say(f"nmos_drain {drain}: {error.value}")


# Rule broken in a full run

def test_transconductor_rail_drop_breaks_sink_headroom(tmp_path):
    path = tmp_path / "targets.toml"
    path.write_text(section(TARGETS_TEXT, "rail_drop_vss", "0.100", name="transconductors"))
    code, error = call_main(["--targets", path])
    broken = re.findall(r"^sizing: rule sink_headroom broken at node (\S+), corner (\S+):", error, re.MULTILINE)
    say(f"transconductors rail_drop_vss 0.100: exit {code}, sink_headroom broken at {broken}")
    assert code == 1
    assert ("g1_emitter", "slow_cold") in broken and "sizing: failed" not in error


# Passing run

@pytest.fixture(scope="module")
def passing(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizes")
    kept = []

    def run(*arguments):
        kept.append(original(*arguments))
        return kept[-1]

    # Keep what main's own run returns, so the block is sized once
    original = sizing.run
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(sizing, "run", run)
        code, error = call_main(["--output", folder])
    design, targets, stacks, responses, found = kept[0]
    return SimpleNamespace(code=code, error=error, folder=folder, design=design, targets=targets, stacks=stacks,
                           responses=responses, found=found, tt=next(item for item in stacks if item.corner.name == "tt"))


def test_passing_run_keeps_every_rule(passing):
    say(f"exit {passing.code}, stderr {passing.error.strip()!r}")
    assert passing.code == 0
    chosen = sizing.worst(passing.found)
    for rule, check in chosen.items():
        say(f"worst {rule}: {check.node} at {check.corner}, {check.value:.4g} against {check.limit:.4g}, "
            f"margin {check.margin:.4g}")
    assert set(chosen) == set(RULES)
    assert all(check.margin >= 0 for check in passing.found)


def test_outputs_carry_the_generated_line(passing):
    lines = {name: (passing.folder / name).read_text().splitlines() for name in ("sizes.spice", "sizes.tcl", "sizes.json")}
    generated = "generated by python -m bitrfcells.blocks.qcirc.sizing"
    for name in ("sizes.spice", "sizes.tcl"):
        say(f"{name}: {lines[name][0]}")
        assert generated in lines[name][0].lower()

    # Look for the line in the first key, because JSON holds no comment
    report = json.loads("\n".join(lines["sizes.json"]))
    say(f"sizes.json: first key {next(iter(report))!r} = {report['generated']!r}")
    assert next(iter(report)) == "generated" and generated in report["generated"].lower()


def test_outputs_agree(passing):
    spice = (passing.folder / "sizes.spice").read_text().splitlines()[1:]
    tcl = (passing.folder / "sizes.tcl").read_text().splitlines()[1:]
    sizes = json.loads((passing.folder / "sizes.json").read_text())["sizes"]
    spice = [re.fullmatch(r"\.param (\w+)=(\S+)", line).groups() for line in spice]
    tcl = [re.fullmatch(r"set (\w+) (\S+)", line).groups() for line in tcl]
    say(f"{len(spice)} parameters in SPICE, {len(tcl)} in Tcl, {len(sizes)} in JSON")
    assert spice == tcl
    assert [name for name, _ in spice] == list(sizes)
    for name, value in spice:
        assert str(sizes[name]) == value and float(value) == sizes[name], name


def test_sizes_are_whole_units(passing):
    for name, found in passing.design.resistors.items():
        say(f"{name}: {found.kind} {found.series} in series, {found.parallel} in parallel")
        assert isinstance(found, sizing.Resistor)
        for count in (found.series, found.parallel):
            assert isinstance(count, int) and not isinstance(count, bool) and count >= 1
    for name, found in passing.design.capacitors.items():
        say(f"{name}: {found.units} cmim units")
        assert isinstance(found.units, int) and not isinstance(found.units, bool) and found.units >= 1
    assert set(passing.design.resistors) == set(sizing.RESISTORS)
    assert set(passing.design.capacitors) == set(sizing.CAPACITORS)


# Hand checks

def device_table(corner):
    with open(sizing.DEVICES, "rb") as stream:
        return tomllib.load(stream)["corner"][corner]


def balun_targets():
    with open(sizing.TARGETS, "rb") as stream:
        return tomllib.load(stream)["balun"]


def npn_at(table, key, per_emitter):
    """Interpolate an npn figure in log current between the two table points around the current."""
    currents, values = table["npn_current"], table[key]
    index = next(index for index in range(len(currents) - 1) if currents[index] <= per_emitter <= currents[index + 1])
    fraction = math.log(per_emitter / currents[index]) / math.log(currents[index + 1] / currents[index])
    return values[index] + fraction * (values[index + 1] - values[index])


def test_cb_emitter_by_hand(passing):
    table, drop = device_table("tt"), balun_targets()["rail_drop_vdd"]
    emitters = passing.design.transistors["cb"].emitters
    per_emitter = passing.tt.currents["cb"] / emitters
    base_emitter = npn_at(table, "npn_vbe", per_emitter)

    hand = 1.5 - drop - base_emitter
    found = passing.tt.nodes["cb_emitter"]
    say(f"CB: {emitters} emitters, {per_emitter * 1e3:.4f} mA per emitter, VBE {base_emitter:.5f} V, emitter {hand:.5f} V by hand, "
        f"{found:.5f} V by sizing")
    assert passing.tt.corner.vdd == 1.5
    assert found == pytest.approx(hand, abs=1e-3)


def test_balun_collectors_by_hand(passing):
    # Check at slow_hot, where beta is least, so the base current moves each collector by more than the tolerance
    table, drop = device_table("slow_hot"), balun_targets()["rail_drop_vdd"]
    stack = next(item for item in passing.stacks if item.corner.name == "slow_hot")
    rc = passing.design.resistors["rc"]
    load = table["rppd_unit"] * rc.series / rc.parallel
    assert stack.corner.vdd == 1.425
    for name in ("cb", "ce"):
        sink = stack.currents[name]
        beta = npn_at(table, "npn_beta", sink / passing.design.transistors[name].emitters)
        hand = 1.425 - drop - load * beta / (beta + 1) * sink
        found = stack.nodes[f"{name}_collector"]
        say(f"{name.upper()} at slow_hot: sink {sink * 1e3:.4f} mA, beta {beta:.1f}, rc {load:.3f} ohm, collector "
            f"{hand:.5f} V by hand, {found:.5f} V by sizing, base current term {load * sink / (beta + 1) * 1e3:.3f} mV")
        assert load * sink / (beta + 1) > 0.5e-3
        assert found == pytest.approx(hand, abs=0.5e-3)


# Every branch from VDD to VSS at tt, besides the pmos reference sink
BRANCHES = ("gate_bias", "cb", "ce", "port_follower", "dummy_follower", "g1", "g2", "g1_cascode", "g2_cascode",
            "output")


def test_supply_current_by_hand(passing):
    tt = passing.tt
    assert set(tt.currents) == set(BRANCHES)
    pmos_reference = next(sink.current for sink in tt.sinks if sink.name == "pmos_reference")
    parts = {"iref": 100e-6, "pmos_reference": pmos_reference} | {name: tt.currents[name] for name in BRANCHES}
    for name, current in parts.items():
        say(f"  {name:15s} {current * 1e3:8.4f} mA")
    say(f"sum {sum(parts.values()) * 1e3:.6f} mA, idd {tt.idd * 1e3:.6f} mA")
    assert tt.idd == pytest.approx(sum(parts.values()), rel=1e-12)


def test_network_against_rc_divider():
    frequency, omega = 2.1e9, 2 * math.pi * 2.1e9
    network = Network()
    network.source("input", 1.0, 50.0)
    network.resistor("input", "middle", 100.0)
    network.capacitor("middle", "0", 1e-12, omega)
    solved = network.solve()

    # Divide the 1 V source over 50 ohm, 100 ohm and the capacitor
    capacitor = 1 / (1j * omega * 1e-12)
    hand = {"input": (100.0 + capacitor) / (150.0 + capacitor), "middle": capacitor / (150.0 + capacitor)}
    for node, value in hand.items():
        say(f"{node} at {frequency / 1e9:.1f} GHz: {solved[node]:.9f} by Network, {value:.9f} by hand")
        assert abs(solved[node] - value) <= 1e-12 * abs(value)


def test_amplitude_at_minus_10_dbm():
    found = sizing.amplitude(-10.0)
    say(f"amplitude at -10 dBm: {found!r} V")
    assert abs(found - 0.1) <= 1e-12


# Predicted balance over the band

def test_prediction_covers_the_band(passing):
    low, high = rf.BAND
    for stack in passing.stacks:
        name = stack.corner.name
        found = passing.responses[name]
        frequencies = sorted(item.frequency for item in found)
        worst = sizing.prediction(found)
        say(f"{name}: predicted at {', '.join(f'{frequency / 1e9:g}' for frequency in frequencies)} GHz, least iso31 "
            f"{worst.iso31:.3f} dB at {worst.frequency / 1e9:g} GHz")
        assert frequencies[0] == low and frequencies[-1] == high
        assert all(low <= frequency <= high for frequency in frequencies)

        # Compute each edge afresh, so its balance error cannot be missed
        for edge in rf.BAND:
            response = sizing.response(passing.design, stack, edge)
            say(f"  {edge / 1e9:g} GHz: abs(e) {abs(response.e_nodes):.5f}, iso31 {response.iso31:.3f} dB")
            assert worst.iso31 <= response.iso31
            assert max(abs(item.e_nodes) for item in found) >= abs(response.e_nodes)


# Unit-count limits of one resistor: strings in parallel and units in a string
STRINGS_MAX = 16
STRING_UNITS_MAX = 64

# Build-out resistor in units of rppd, and whether it can be drawn. 65 units lie within the 2 % rounding of 64,
# so 66 is the first value past the unit limit.
BUILD_OUT = [
    pytest.param(1 / STRINGS_MAX, True, id="at the string limit"),
    pytest.param(STRING_UNITS_MAX, True, id="at the unit limit"),
    pytest.param(1 / (STRINGS_MAX + 1), False, id="past the string limit"),
    pytest.param(STRING_UNITS_MAX + 2, False, id="past the unit limit"),
]


@pytest.mark.parametrize("units, drawn", BUILD_OUT)
def test_resistor_limits(passing, units, drawn):
    # Round rbo alone, which carries no DC, so the trim of rup sees the passing operating point
    design = copy.deepcopy(passing.design)
    unit = passing.tt.corner.value("rppd_unit")
    design.resistors["rbo"] = sizing.Ideal("rppd", unit * units, unit)
    say(f"rbo of {units:.4g} rppd units, {unit * units:.3f} ohm")
    if drawn:
        sizing.round_to_units(design, passing.targets, [passing.tt.corner])
        found = design.resistors["rbo"]
        say(f"  taken as {found.series} in series, {found.parallel} in parallel")
        assert found.series / found.parallel == pytest.approx(units, rel=1e-12)
        return
    with pytest.raises(sizing.SizingError, match=r"\brbo\b") as error:
        sizing.round_to_units(design, passing.targets, [passing.tt.corner])
    say(f"  refused: {error.value}")


def test_no_count_past_the_limits(passing):
    # Past a limit the search may stop, but it never hands back a count beyond it
    unit = passing.tt.corner.value("rppd_unit")
    for units in (1 / (STRINGS_MAX + 1), 1 / (2 * STRINGS_MAX), STRING_UNITS_MAX + 2, 2 * STRING_UNITS_MAX):
        try:
            found = sizing.resistor("rppd", unit * units, passing.tt.corner)
        except sizing.SizingError as error:
            say(f"{units:.4g} rppd units: refused, {error}")
            continue
        say(f"{units:.4g} rppd units: {found.series} in series, {found.parallel} in parallel")
        assert found.parallel <= STRINGS_MAX and found.series <= STRING_UNITS_MAX
    for name, found in passing.design.resistors.items():
        assert found.parallel <= STRINGS_MAX and found.series <= STRING_UNITS_MAX, name


@pytest.mark.parametrize("part", ["devices", "cascodes", "densities"])
def test_checks_need_every_part_of_the_stack(part):
    say(f"checks of a stack without its {part} must be refused")
    missing = stack()
    setattr(missing, part, type(getattr(missing, part))())
    with pytest.raises(sizing.SizingError, match="no MOS terminals, cascodes or resistor currents"):
        sizing.checks(TARGETS, [missing], responses("slow_cold"))
