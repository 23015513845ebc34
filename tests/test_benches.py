import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/bench_sense/bench_sense.toml"


def simulate(bench):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the path")
    run = subprocess.run(["signoff", "sim", CONFIG, bench, "--schematic", "--corner", "tt"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    line = next((text for text in run.stdout.splitlines() if text.startswith(f"{bench} tt:")), None)
    assert run.returncode == 0 and line, run.stdout + run.stderr
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+?)(?:,|$)", line)}


def test_mirrors_bench_reads_known_ratio_faults():
    figures = simulate("mirrors")
    assert figures["nmos_ratio_error_pct"] == pytest.approx(-25.0, abs=0.5)
    assert figures["pmos_ratio_error_pct"] == pytest.approx(-50.0, abs=0.5)


def test_pair_bench_reads_a_known_offset():
    assert simulate("pair")["offset_mv"] == pytest.approx(-2.0, abs=0.05)


def test_mirrors_post_fails_without_its_log(tmp_path):
    run = subprocess.run(["python3", "benches/mirrors_post.py"], cwd=ROOT, capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 1


def test_mirrors_post_fails_on_a_garbled_log(tmp_path):
    (tmp_path / "run.log").write_text("pmos_out1_error_pct = 0.1\npmos_out2_error_pct = nan\n")
    run = subprocess.run(["python3", "benches/mirrors_post.py"], cwd=ROOT, capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 1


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


def test_hbt_bench_reads_a_known_ratio_fault_and_the_single_pair_meets_the_card():
    figures = simulate("hbt")
    assert figures["dvbe_error_pct"] == pytest.approx(100 * (math.log(4) / math.log(8) - 1), abs=0.3)

    # NF (kT/q) ln 8 at 27 C from the card: 1.018 * 25.865 mV * 2.0794 = 54.75 mV
    card = model_card()
    thermal = 1.380649e-23 * (27 + 273.15) / 1.602176634e-19
    plain = card["nf"] * thermal * math.log(8)
    assert plain == pytest.approx(54.75e-3, abs=0.01e-3)
    # The reverse Early voltage VER weighs the base-emitter depletion charge of each device
    early = math.log((1 + depletion_charge(figures["vbe_single_a_v"], card) / card["ver"])
                     / (1 + depletion_charge(figures["vbe_single_b_v"], card) / card["ver"]))
    hand = card["nf"] * thermal * (math.log(8) + early)
    single = figures["dvbe_single_mv"] * 1e-3
    assert single == pytest.approx(hand, rel=0.002)
    # Without the Early term the card sits about 0.5% above NF (kT/q) ln 8
    assert 0.003 < single / plain - 1 < 0.008
