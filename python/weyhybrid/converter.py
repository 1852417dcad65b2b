import os
import re
import subprocess
from pathlib import Path

import numpy as np

from weyhybrid import decisions
from weyhybrid.codes import run_rtl, word

ROOT = Path(__file__).resolve().parents[2]
UPPER_LEVELS = ["cal_sync", "input_hold", "integrator1", "integrator2", "subadc", "flash", "weyhybrid"]
PERIOD = 50e-9
CLOCK_START = 200e-9
D1_NODES = [f"d1_{k}" for k in range(6)]
D2_NODES = [f"d2_{k}" for k in range(7)]
ANALOG_NODES = ["vinp", "vinn", "xdut.x1p", "xdut.x1n", "xdut.x2p", "xdut.x2n", "xdut.resp", "xdut.resn"]
CALIBRATION_OFF = """* calibration held off
vcal cal_en 0 0
vup cal_up 0 0
vd0 dither0 0 0
vd1 dither1 0 0"""
HOLD_OFF = """* input hold and integrator1's dither off
vhold cal_hold 0 0
vfd0 fine_dither0 0 0
vfd1 fine_dither1 0 0"""
RESET_OFF = """* overload reset held off
vrst int_reset 0 0"""
POWER_ON = """* power-down held off, and the bias current on with the supplies
vpd pd 0 0
iibias 0 ibias pwl(0 0 100n 10u)"""
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix", re.I)


def setting(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name}", default)
    if value is None:
        raise SystemExit(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def deck(title, vdd, vddd, inputs, samples, measures=(), controls=CALIBRATION_OFF, reset=RESET_OFF, saved_extra=(),
         power=POWER_ON, hold=HOLD_OFF):
    """The whole converter from a supply ramp, with inputs as the lines of vvinp and vvinn.

    controls holds the lines that drive cal_en, cal_up, dither0 and dither1, reset those that drive
    int_reset, power those that drive pd and the bias current into ibias, and hold those that drive
    cal_hold, fine_dither0 and fine_dither1; saved_extra names further vectors to keep in waves.txt.
    """
    levels = "\n".join(f'.include "{ROOT / "spice" / name}.spice"' for name in UPPER_LEVELS)
    saved = " ".join([f"v({node})" for node in D1_NODES + D2_NODES + ANALOG_NODES] + list(saved_extra))
    stop = CLOCK_START + (samples + 1) * PERIOD + 30e-9
    return f"""{title}
.include "{setting("HEADER")}"
.include "{setting("NETLIST")}"
{levels}

* supplies and references ramp together from zero
vvdda vdda 0 pwl(0 0 100n {vdd})
vvddd vddd 0 pwl(0 0 100n {vddd})
vvrefp vrefp_source 0 pwl(0 0 100n 1.3)
rrefp vrefp_source vrefp 5
vvrefn vrefn_source 0 pwl(0 0 100n 0.5)
rrefn vrefn_source vrefn 5
vvcm vcm_source 0 pwl(0 0 100n 0.9)
rcm vcm_source vcm 20

* input, through 50 ohm per side
{inputs}
rinp vinp_source vinp 50
rinn vinn_source vinn 50

* clock, 100 ps edges through 50 ohm
vclk clk_source 0 pulse(0 {vddd} {CLOCK_START} 0.1n 0.1n 24.9n 50n)
rclk clk_source clk 50

{controls}

{reset}

{power}

{hold}

xdut vinp vinn vrefp vrefn vcm ibias clk cal_en cal_up dither0 dither1 int_reset pd cal_hold fine_dither0 fine_dither1 {" ".join(D1_NODES)} {" ".join(D2_NODES)} vdda vddd 0 weyhybrid

* each held decision drives the logic's input pin
{chr(10).join(f"cload{node} {node} 0 5f" for node in D1_NODES + D2_NODES)}

* klu and the default reltol take the whole circuit from about 40 s to about 10 s a cycle
.options klu reltol=1e-3
.save {saved} i(vvdda) i(vvddd) i(vvrefp) i(vvrefn) i(vvcm) v(ibias)
.tran 0.1n {stop:.4g} 0 1n uic
.control
* one thread a run: ngspice's default second thread takes about a third more CPU for a fifth less wall time
set num_threads=1
* ngspice drops trtol from 7 to 1 in any deck with an xspice device (the overload bench's bridges and logic),
* which more than doubles the time points, so such a deck keeps the trtol of every other whole-circuit run
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
linearize
wrdata waves.txt {saved}
{chr(10).join(measures)}
.endc
.end
"""


def average(name, quantity, first, last):
    """A .meas line for the mean of quantity over samples first to last."""
    return f"meas tran {name} avg {quantity} from={CLOCK_START + first * PERIOD:.6g} to={CLOCK_START + last * PERIOD:.6g}"


def simulate(folder, text):
    """Run a deck in folder; returns ngspice's output and the CPU seconds that it took."""
    (folder / "converter.sp").write_text(text)
    before = sum(os.times()[2:4])
    done = subprocess.run(["ngspice", "-b", "converter.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "converter.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or errors:
        raise SystemExit(f"ngspice failed ({done.returncode}): {' | '.join(errors[:3])}; see {folder}/converter.log")
    return done.stdout, sum(os.times()[2:4]) - before


def measured(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].lower() == name and words[1] == "=":
            return float(words[2])
    raise SystemExit(f"ngspice printed no {name}")


class Record:
    """Held decisions at the logic's edges and the analog state at the sampling instants, sample by sample."""

    def __init__(self, folder, samples, vddd):
        columns = decisions.read_columns(folder / "waves.txt", [f"v({node})" for node in D1_NODES + D2_NODES + ANALOG_NODES])
        t = columns["time"]
        rises = CLOCK_START + 0.05e-9 + PERIOD * np.arange(1, samples + 1)
        falls = rises + PERIOD / 2

        # d1 of sample n is taken on rise n + 1 and d2 on the fall after it
        self.d1 = np.array([decisions.bits(decisions.sample(t, columns[f"v({node})"], rises), vddd) for node in D1_NODES]).T
        self.d2 = np.array([decisions.bits(decisions.sample(t, columns[f"v({node})"], falls), vddd) for node in D2_NODES]).T
        self.d1_value = self.d1.sum(axis=1) - 3
        self.d2_count = self.d2.sum(axis=1)

        # state where the adders and the residue amplifier sample it, residue at the end of phi2
        sampled = rises - PERIOD / 2 - 0.6e-9

        def differential(positive, negative, instants):
            return decisions.sample(t, columns[f"v({positive})"], instants) - decisions.sample(t, columns[f"v({negative})"], instants)

        self.u = differential("vinp", "vinn", sampled)
        self.x1 = differential("xdut.x1p", "xdut.x1n", sampled)
        self.x2 = differential("xdut.x2p", "xdut.x2n", sampled)
        self.residue = differential("xdut.resp", "xdut.resn", rises - 0.8e-9)
        self.codes = run_rtl([word(row) for row in self.d1], [word(row) for row in self.d2], folder)
        (folder / "samples.txt").write_text("sample u x1 x2 residue d1 d2_count y\n" + "".join(
            f"{n} {a:.5f} {b:.5f} {c:.5f} {r:.5f} {d} {e} {y}\n"
            for n, (a, b, c, r, d, e, y) in enumerate(zip(self.u, self.x1, self.x2, self.residue, self.d1_value, self.d2_count, self.codes))))
