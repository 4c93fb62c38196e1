# Logic through d_cosim in ngspice

import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
VVP = ROOT / "build" / "rtl" / "okesigma_cosim.vvp"
RAILS = ROOT / "spice" / "okesigma_rails.spice"
PERIOD_NS = 78.125


def figures(log):
    values = {}
    for line in log.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip().isidentifier():
            try:
                values[name.strip()] = float(value.split()[0])
            except (IndexError, ValueError):
                pass
    return values


@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    # run the deck beside the kit's .spiceinit and the compiled logic
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert VVP.exists(), f"{VVP} is missing, run make rtl"
    folder = tmp_path_factory.mktemp("cosim")
    kit = pathlib.Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"))
    shutil.copy(kit, folder / ".spiceinit")
    (folder / "build" / "rtl").mkdir(parents=True)
    shutil.copy(VVP, folder / "build" / "rtl" / VVP.name)
    shutil.copy(DECK, folder / DECK.name)
    shutil.copy(RAILS, folder / RAILS.name)
    print("cosim: running the smoke deck", flush=True)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = figures(result.stdout)
    print("cosim:", values, flush=True)
    return values


@pytest.mark.parametrize("name, expected, tolerance", [
    ("strobe_period_ns", PERIOD_NS, 0.1),
    ("strobe_high_ns", PERIOD_NS / 2, 0.1),
    ("cal_done_period", 35, 0),
    ("dac1_up_width_ns", PERIOD_NS / 2, 0.1),
    ("rail_delay_ns", 0.55, 0.25),
    ("dump_to_up_ns", 0.0, 0.1),
    ("strobe_max_before_cal_done_v", 0.0, 0.01),
    ("code", 21, 0),
    ("cmp_eq_phase_ns", PERIOD_NS / 4, 0.5),
    ("cmp_eq_width_ns", PERIOD_NS / 2, 0.1),
    ("ref_pre_max_after_release_v", 0.0, 0.01),
])
def test_smoke_figure(smoke, name, expected, tolerance):
    assert name in smoke, f"{name} was not printed"
    print(f"cosim: {name} = {smoke[name]} against {expected}")
    assert smoke[name] == pytest.approx(expected, abs=tolerance)


def test_precharge_ends_after_release(smoke):
    # rst_n rises at 100 ns, passes the synchronizer's two rising edges, and
    # the precharge ends at the falling edge after them
    assert 100.0 + PERIOD_NS / 2 < smoke["ref_pre_fall_ns"] < 100.0 + 1.25 * PERIOD_NS + 1.0


def test_rail_opens_after_the_window(smoke):
    # the rail rises a delay cell and a gate after the window, in the period's
    # first half after T/4
    phase = smoke["dac1_up_phase_ns"]
    print(f"cosim: DAC1 rail rises {phase:.3f} ns into the period")
    assert PERIOD_NS / 4 < phase < PERIOD_NS / 4 + 1.5
