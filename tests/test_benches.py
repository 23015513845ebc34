import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from support import ROOT, SIGNOFF_ENVIRONMENT

CONFIG = "tests/cases/bench_sense/bench_sense.toml"


def simulate(bench, *options):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the path")
    run = subprocess.run(["signoff", "sim", CONFIG, bench, "--schematic", "--corner", "tt", *options],
                         cwd=ROOT, capture_output=True, text=True, timeout=600, env=SIGNOFF_ENVIRONMENT)
    line = next((text for text in run.stdout.splitlines() if text.startswith(f"{bench} tt:")), None)
    assert run.returncode == 0 and line, run.stdout + run.stderr
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+?)(?:,|$)", line)}


def test_mirrors_bench_reads_known_ratio_faults():
    figures = simulate("mirrors")
    assert figures["nmos_ratio_error_pct"] == pytest.approx(-25.0, abs=0.5)
    assert figures["pmos_ratio_error_pct"] == pytest.approx(-50.0, abs=0.5)


def test_pair_bench_reads_a_known_offset():
    assert simulate("pair")["offset_mv"] == pytest.approx(-2.0, abs=0.05)


def run_post(script, folder):
    return subprocess.run([sys.executable, script], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


@pytest.mark.parametrize("out1, out2", [(0.1, -0.3), (-0.3, 0.1)])
def test_mirrors_post_prints_the_worst_pmos_output(tmp_path, out1, out2):
    (tmp_path / "run.log").write_text(f"pmos_out1_error_pct = {out1}\npmos_out2_error_pct = {out2}\n")
    run = run_post("benches/mirrors_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout == "pmos_ratio_error_pct = -0.3\n"


@pytest.mark.parametrize("log, message", [
    (None, "No such file or directory"),
    ("pmos_out1_error_pct = 0.1\n", "no value printed for pmos_out2_error_pct"),
    ("pmos_out1_error_pct = 0.1\npmos_out2_error_pct = nan\n", "pmos_out2_error_pct is nan"),
])
def test_mirrors_post_fails_on_a_missing_or_garbled_log(tmp_path, log, message):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    run = run_post("benches/mirrors_post.py", tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr.startswith("mirrors_post: ") and message in run.stderr, run.stderr


def model_card(name="npn13G2_NX_vbic"):
    """Parameters of the first model of that name in the kit's HBT library, as plain numbers."""
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_hbt_mod.lib"
    card, inside = {}, False
    for line in path.read_text(errors="replace").splitlines():
        if line.lower().startswith(f".model {name.lower()}"):
            inside = True
            continue
        if inside and not line.startswith("+"):
            if card:
                break
            continue
        match = re.match(r"\+\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line) if inside else None
        if match:
            card[match.group(1).lower()] = float(match.group(2))
    for key in ("nf", "ver", "pe", "me", "tnom"):
        assert key in card, f"{key} not found in {path}"
    return card


def depletion_charge(voltage, card):
    # VBIC's normalised base-emitter depletion charge below FC * PE
    return card["pe"] / (1 - card["me"]) * (1 - (1 - voltage / card["pe"]) ** (1 - card["me"]))


THERMAL_27C = 1.380649e-23 * (27 + 273.15) / 1.602176634e-19


def early_term(vbe_a, vbe_b, card):
    # The reverse Early voltage VER weighs the base-emitter depletion charge of each device
    return math.log((1 + depletion_charge(vbe_a, card) / card["ver"])
                    / (1 + depletion_charge(vbe_b, card) / card["ver"]))


def single_pair_by_hand(figures, card):
    """NF (kT/q) ln 8 at 27 C with the card's Early term, for the printed VBE of the single pair."""
    return card["nf"] * THERMAL_27C * (math.log(8)
                                       + early_term(figures["vbe_single_a_v"], figures["vbe_single_b_v"], card))


def test_hbt_bench_reads_a_known_ratio_fault_and_the_single_pair_meets_the_card():
    figures = simulate("hbt")
    assert figures["dvbe_error_pct"] == pytest.approx(100 * (math.log(4) / math.log(8) - 1), abs=0.3)

    # NF (kT/q) ln 8 at 27 C from the card: 1.018 * 25.865 mV * 2.0794 = 54.75 mV
    card = model_card()
    plain = card["nf"] * THERMAL_27C * math.log(8)
    assert plain == pytest.approx(54.75e-3, abs=0.01e-3)
    single = figures["dvbe_single_mv"] * 1e-3
    assert single == pytest.approx(single_pair_by_hand(figures, card), rel=0.002)
    # Without the Early term the card sits about 0.5% above NF (kT/q) ln 8
    assert 0.003 < single / plain - 1 < 0.008


def test_hbt_4x32_bench_reads_a_missing_b_unit_and_the_single_pair_meets_the_card():
    figures = simulate("hbt_4x32", "-D", "array_fault=one_b_missing")
    card = model_card()
    single = figures["dvbe_single_mv"] * 1e-3
    assert single == pytest.approx(single_pair_by_hand(figures, card), rel=0.002)
    assert figures["vbe_single_a_v"] - figures["vbe_single_b_v"] == pytest.approx(single, abs=2e-5)

    # The A units match the single A device, and each of 31 B units carries 32/31 of the single B current
    array_b = figures["vbe_single_a_v"] - figures["dvbe_array_mv"] * 1e-3
    shift = card["nf"] * THERMAL_27C * (math.log(32 / 31) + early_term(array_b, figures["vbe_single_b_v"], card))
    assert shift == pytest.approx(0.84e-3, abs=0.01e-3)
    assert figures["dvbe_array_mv"] * 1e-3 == pytest.approx(single - shift, abs=0.02e-3)
    assert figures["dvbe_error_pct"] == pytest.approx(-100 * shift / single, abs=0.002)


def test_hbt_4x32_bench_reads_swapped_groups_as_the_opposite_sign():
    figures = simulate("hbt_4x32", "-D", "array_fault=swapped")
    assert figures["dvbe_array_mv"] == pytest.approx(-figures["dvbe_single_mv"], abs=0.01)
    assert figures["dvbe_error_pct"] == pytest.approx(-200.0, abs=0.002)


def test_hbt_4x32_bench_reads_an_emitter_resistance_just_past_the_limit():
    figures = simulate("hbt_4x32", "-D", "array_fault=emitter_resistor")
    # The deck's 2 uA branch current through 280 ohm adds 0.56 mV to the array's delta VBE
    hand = 100 * 2e-6 * 280 / (figures["dvbe_single_mv"] * 1e-3)
    assert figures["dvbe_error_pct"] == pytest.approx(hand, abs=0.002)
    rows = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "hbt_delta_vbe_4x32")
    assert row["figure"] == "hbt_4x32.dvbe_error_pct"
    assert row["max"] < figures["dvbe_error_pct"] < row["max"] + 0.05


def test_hbt_4x32_bench_fails_without_its_cell():
    run = subprocess.run(["signoff", "sim", CONFIG, "hbt_4x32", "--schematic", "--corner", "tt",
                          "-D", "array_fault=absent"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600, env=SIGNOFF_ENVIRONMENT)
    assert run.returncode == 1
    assert "there is no file tests/cases/bench_sense/hbt_array_4x32_absent.spice" in run.stdout, run.stdout
