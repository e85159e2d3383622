# Guard ring check

import subprocess
import sys
from pathlib import Path

import pytest

from bitrfcells import build
from bitrfcells.checks.guard import MAX_RING_DISTANCE
from cases import guard_cases as cases

ROOT = Path(__file__).resolve().parent.parent


def run_check(case):
    command = [sys.executable, "-m", "bitrfcells.checks.guard", str(case.path), case.cell]
    print("guard test: running", " ".join(command[1:]), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr, flush=True)
    lines = result.stdout.strip().splitlines()
    return result.returncode, result.stdout, lines[-1] if lines else ""


def assert_passes(case):
    code, output, summary = run_check(case)
    assert code == 0
    assert summary.startswith(f"guard: PASS {case.cell}:")
    assert "FAIL" not in output
    return output


def assert_fails(case, message, device_reason=None):
    """The check fails, prints `message`, and flags exactly the case's unguarded HBTs with `device_reason`."""
    code, output, summary = run_check(case)
    assert code != 0
    assert summary.startswith(f"guard: FAIL {case.cell}:")
    assert message in output
    flagged = [line for line in output.splitlines() if line.startswith("guard: FAIL unguarded")]
    assert len(flagged) == len(case.unguarded)
    for position in case.unguarded:
        assert any(position in line and device_reason in line for line in flagged), position
    return output


# Ring shape

def test_closed_ring_passes(tmp_path):
    print("guard test: one HBT in a closed grounded ring", flush=True)
    assert_passes(cases.closed_ring(tmp_path))


@pytest.mark.parametrize("layers, width", [(("Activ", "Metal1"), 0.001), (("Activ", "Metal1"), cases.GRID),
                                           (("Activ",), cases.GRID), (("Metal1",), cases.GRID), (("pSD",), cases.GRID)],
                         ids=["Activ+Metal1-dbu", "Activ+Metal1-grid", "Activ-grid", "Metal1-grid", "pSD-grid"])
def test_ring_with_gap_fails(tmp_path, layers, width):
    print(f"guard test: ring with a {width} um gap on {' and '.join(layers)}", flush=True)
    assert_fails(cases.ring_with_gap(tmp_path, layers, width), "ring open", "ring open")


@pytest.mark.parametrize("grounded", ["inner", "outer"])
def test_nested_rings_pass(tmp_path, grounded):
    print(f"guard test: two rings around one HBT, the {grounded} one grounded", flush=True)
    assert_passes(cases.nested_rings(tmp_path, grounded))


# Device placement

def test_hbt_against_ring_passes(tmp_path):
    print("guard test: TRANS touching the ring's inner edge", flush=True)
    assert_passes(cases.hbt_against_ring(tmp_path))


def test_hbt_at_distance_limit_passes(tmp_path):
    print(f"guard test: HBT exactly {MAX_RING_DISTANCE} um from its ring", flush=True)
    output = assert_passes(cases.hbt_at_distance(tmp_path))
    assert f"{MAX_RING_DISTANCE:.3f} um from its inner edge" in output


def test_hbt_past_distance_limit_fails(tmp_path):
    print(f"guard test: HBT one grid step past {MAX_RING_DISTANCE} um from its ring", flush=True)
    case = cases.hbt_at_distance(tmp_path, beyond=cases.GRID)
    assert_fails(case, "too far", f"too far ({MAX_RING_DISTANCE + cases.GRID:.3f} um")


@pytest.mark.parametrize("guarded_first", [True, False], ids=["guarded_first", "unguarded_first"])
def test_two_groups_name_the_unguarded(tmp_path, guarded_first):
    print(f"guard test: two groups, {'guarded' if guarded_first else 'unguarded'} one drawn first", flush=True)
    output = assert_fails(cases.two_groups(tmp_path, guarded_first), "2 of 4 HBTs unguarded", "no ring")
    assert sum(1 for line in output.splitlines() if line.startswith("guard: ok ")) == 2


# Inputs the check cannot judge

@pytest.mark.parametrize("case, message", [
    (cases.missing_file, "no layout file"),
    (cases.random_bytes, "not a readable layout"),
    (cases.truncated_file, "not a readable layout"),
    (cases.missing_cell, "no cell no_such_cell"),
    (cases.no_hbt, "no npn13G2"),
], ids=["missing file", "random bytes", "cut in half", "missing cell", "no HBT"])
def test_unreadable_input_fails(tmp_path, case, message):
    print(f"guard test: {case.__name__.replace('_', ' ')}", flush=True)
    assert_fails(case(tmp_path), message)


# Unguarded HBTs and ground faults

@pytest.mark.parametrize("case, message, reason, description", [
    (cases.ring_off_ground, "ring not on VSS", "ring not on VSS", "closed ring with VSS on a separate strip"),
    (cases.hbt_outside_ring, "no ring", "no ring", "HBT one grid step outside its ring"),
    (cases.hbt_without_trans, "1 of 2 HBTs unguarded", "unmarked", "an unguarded HBT with its TRANS marker removed"),
    (cases.no_ground_label, "no VSS label", "ring not on VSS", "closed ring and no VSS label at all"),
    (cases.ground_label_off_metal, "sits on metal", "ring not on VSS", "VSS label with no metal under it"),
], ids=["ring_off_ground", "hbt_outside_ring", "hbt_without_trans", "no_ground_label", "ground_label_off_metal"])
def test_unguarded_case_fails(tmp_path, case, message, reason, description):
    print(f"guard test: {description}", flush=True)
    assert_fails(case(tmp_path), message, reason)


# Project cells

@pytest.mark.parametrize("emitters", [None, 1, 10], ids=["project_sizes", "nx1", "nx10"])
@pytest.mark.parametrize("name", ["guard_ring", "hbt_pair"])
def test_project_cells_pass(tmp_path, name, emitters):
    print(f"guard test: {name} built by bitrfcells.build, nx {emitters or 'from the sizes table'}", flush=True)
    if emitters is None:
        path = build.build(name, tmp_path)
    else:
        sizes = tmp_path / "sizes.toml"
        sizes.write_text(f"[{name}]\nnx = {emitters}\n")
        path = build.build(name, tmp_path, sizes)
    assert_passes(cases.Case(path, cell=name))
