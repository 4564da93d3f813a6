#!/usr/bin/env python3
"""Lock point of clkgen and core on transistors, from a bench clock, with VINT held."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

VINT_HOLD = 0.55         # V
EDGE = 0.2e-9            # s, bench clock edges
T_ENABLE = 20e-9         # s
T_LOOP_EN = 60e-9        # s
SETTLE_PERIODS = 3       # drive periods before the average, six half periods
AVERAGE_PERIODS = 1      # whole drive periods averaged
F_PER_DRIVE = 4          # clkgen divides F by four
LOCK_FRC = 0.0898        # f RC of the first trial, from the typical lock point
PUMP_GUESS = 0.55e-6     # A, for the first step only
MAX_TRIALS = 7
CONVERGED = 5e-4         # relative bracket or step that ends the search
CONVERGED_PRECISE = 1e-4 # the same for the supply sensitivity
MAX_EXTRAPOLATION = 0.02 # relative distance of the zero beyond the bracket
MIN_CURRENT = 0.05e-9    # A, least of the largest trial current; 0.5 % from lock gives about 1 nA
SUPPLY_LOW, SUPPLY_HIGH = 1.08, 1.32
TC_STEP = 10.0           # C, either side of the corner for the reading's slope

# Bridge arm and capacitor exactly as drawn in ppf.
ARM = "\n".join(
    f"xr{index} r{index} {f'r{index + 1}' if index < 7 else '0'} 0 rsil w=0.5u l=52.1u b=9"
    for index in range(8)
)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
"""


class LockError(Exception):
    """No lock point: the search or its judgement failed."""


class SimulationError(Exception):
    """A simulation failed or printed what it should not."""


# SEARCH
def secant_search(measure, f_start, pump=PUMP_GUESS, max_trials=MAX_TRIALS, converged=CONVERGED):
    """Zero of the held pump current against F. measure(F) returns amperes into VINT.

    Secant steps until two trials bracket the zero, then regula falsi with the Illinois
    weighting, because the current bends near the lock. Returns (f_lock, slope, trials),
    slope being d(current)/dF at the lock in A/Hz. Raises LockError when no zero is found.
    """
    trials = []

    def trial(f):
        current = measure(f)
        if not math.isfinite(current):
            raise LockError(f"trial at {f:.6g} Hz gave no current")
        trials.append((f, current))
        return current

    f_a = f_start
    i_a = trial(f_a)

    # A timing error of dF/F / (2 pi f_d) on both edges gives about I dF/F / pi.
    step = max(-0.05, min(0.05, math.pi * i_a / pump))
    if abs(step) < 0.005:
        step = 0.005 if i_a >= 0 else -0.005
    f_b = f_a * (1 + step)
    i_b = trial(f_b)

    weight_a = weight_b = 1.0
    while True:
        if i_a * i_b < 0:
            if abs(f_b - f_a) <= converged * min(f_a, f_b):
                return judge(falsi(f_a, i_a, f_b, i_b), trials)
            f_c = falsi(f_a, weight_a * i_a, f_b, weight_b * i_b)
        else:
            if i_b == i_a:
                raise LockError(f"equal currents at {f_a:.6g} and {f_b:.6g} Hz")
            f_c = falsi(f_a, i_a, f_b, i_b)
            f_c = max(0.8 * f_start, min(1.25 * f_start, f_c))
        if abs(f_c - f_b) <= converged * f_b / 4:
            return judge(f_c, trials)
        if len(trials) >= max_trials:
            raise LockError(f"no zero within {max_trials} trials: " + describe(trials))
        i_c = trial(f_c)

        # Keep the bracket. An end kept twice in a row has its current halved.
        if i_a * i_b < 0:
            if i_c * i_b < 0:
                f_a, i_a, weight_a = f_b, i_b, 1.0
                weight_b = 1.0
            else:
                weight_a *= 0.5
            f_b, i_b = f_c, i_c
        else:
            f_a, i_a, f_b, i_b = f_b, i_b, f_c, i_c


def falsi(f_a, i_a, f_b, i_b):
    return f_b - i_b * (f_b - f_a) / (i_b - i_a)


def judge(f_lock, trials):
    """Slope from the trials on either side of the zero, which must lie close to them."""
    if max(abs(current) for _, current in trials) < MIN_CURRENT:
        raise LockError("the pump current stayed near zero at every trial: " + describe(trials))
    below = [item for item in trials if item[0] <= f_lock]
    above = [item for item in trials if item[0] > f_lock]
    if below and above:
        near = [max(below), min(above)]
    else:
        near = sorted(trials, key=lambda item: abs(item[0] - f_lock))[:2]
    (f_1, i_1), (f_2, i_2) = near
    if f_1 == f_2:
        raise LockError("the two nearest trials share one frequency")
    slope = (i_2 - i_1) / (f_2 - f_1)
    low, high = min(f_1, f_2), max(f_1, f_2)
    reach = MAX_EXTRAPOLATION * f_lock
    if not low - reach <= f_lock <= high + reach:
        raise LockError(f"zero at {f_lock:.6g} Hz lies outside the trials: " + describe(trials))
    return f_lock, slope, trials


def describe(trials):
    return ", ".join(f"{f / 1e6:.4f} MHz: {i * 1e9:+.3f} nA" for f, i in trials)


def sensitivity(f_low, f_high, rc_slope, span=SUPPLY_HIGH - SUPPLY_LOW):
    """Reading change in C per V. F follows 1/(RC), so ln F moves by -rc_slope per C."""
    if f_low <= 0 or f_high <= 0 or rc_slope == 0:
        raise LockError("sensitivity needs two positive frequencies and a nonzero slope")
    return abs(math.log(f_high / f_low) / rc_slope) / span


# SIMULATION
FATAL = re.compile(r"timestep too small|singular matrix|simulation interrupted|^\s*error", re.IGNORECASE)
SOLVER_STOP = re.compile(r"timestep too small|operating point could not", re.IGNORECASE)

# PSP103 has no Newton limiting, so a trial can stop at one set of solver settings and
# run through at another. A trial whose operating point cannot be found gets 1 Tohm from
# every node to ground, about 1 pA at 1 V. A start from zero (uic) is no retry, because
# the replica's divider then needs microseconds to settle and QR never came.
RETRIES = (
    ("as written", lambda deck: deck),
    ("trapezoidal", lambda deck: add_option(deck, "method=trap")),
    ("shunted", lambda deck: add_option(deck, "rshunt=1e12")),
    ("half step", lambda deck: re.sub(r"^tran 1n ", "tran 0.5n ", deck, count=1, flags=re.MULTILINE)),
)


def add_option(deck, option):
    return deck.replace("\n.control\n", f"\n.option {option}\n.control\n", 1)


def run_with_retries(path, log_path, text, run=None):
    """Writes and runs a deck, and runs it again with the next solver settings while
    ngspice stops it. Returns the log of the run that went through."""
    run = run or run_ngspice
    stops = []
    for label, change in RETRIES:
        deck = change(text)
        if label != "as written" and deck == text:
            stops.append(f"{label}: not applicable to this deck")
            continue
        path.write_text(deck)
        try:
            return run(path, log_path)
        except SimulationError as error:
            if not SOLVER_STOP.search(str(error)) and not SOLVER_STOP.search(read_log(log_path)):
                raise
            stops.append(f"{label}: {error}")
            print(f"lockpoint: {path.name} stopped ({label}), trying again", file=sys.stderr)
    raise SimulationError(f"{path.name} stopped at every solver setting: " + "; ".join(stops))


def read_log(log_path):
    try:
        return Path(log_path).read_text(errors="replace")
    except OSError:
        return ""


def run_ngspice(deck_path, log_path):
    command = ["ngspice", "-b", str(deck_path)]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=deck_path.parent, stdout=log, stderr=subprocess.STDOUT)
    text = Path(log_path).read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode}, see {log_path}")
    for line in text.splitlines():
        if FATAL.search(line):
            raise SimulationError(f"ngspice: {line.strip()} (see {log_path})")
    return text


def read_value(text, name):
    matches = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(matches) != 1:
        raise SimulationError(f"{name} was printed {len(matches)} times")
    try:
        value = float(matches[0])
    except ValueError:
        raise SimulationError(f"{name} is not a number: {matches[0]}")
    if not math.isfinite(value):
        raise SimulationError(f"{name} is {value}")
    return value


class Bench:
    def __init__(self, folder, header, netlist, vdd, temp, precise=False):
        self.folder = Path(folder)
        self.precise = precise
        self.tolerances = "reltol=1e-4 chgtol=1e-16" if precise else "chgtol=1e-17"
        self.header = Path(header).read_text()
        self.netlist = netlist
        self.vdd = vdd
        self.temp = temp
        self.count = 0
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        (self.folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))

    def header_at(self, vdd, temp):
        text = re.sub(r"^\.temp .*$", f".temp {temp}", self.header, flags=re.MULTILINE)
        text = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", text, flags=re.MULTILINE)
        if f".temp {temp}" not in text or f".param vdd={vdd}" not in text:
            raise SimulationError("the header has no .temp or .param vdd line to set")
        return text

    def deck(self, name, body, vdd, temp):
        self.count += 1
        path = self.folder / f"{name}.sp"
        text = f"* {name}\n{self.header_at(vdd, temp)}.include {self.netlist}\n{body}\n.end\n"
        return run_with_retries(path, self.folder / f"{name}.log", text)

    def bridge_rc(self, temp):
        body = f"""{ARM}
vr r0 0 dc 1 ac 1
xc c1 0 cap_cmim w=23u l=23u
vc c1 0 dc 0 ac 1
.control
op
let rarm = -1/i(vr)
echo "rarm = $&rarm"
ac lin 1 1meg 1meg
let carm = abs(i(vc))/(2*pi*1e6)
echo "carm = $&carm"
.endc"""
        text = self.deck(f"rc_{temp:g}", body, self.vdd, temp)
        resistance, capacitance = read_value(text, "rarm"), read_value(text, "carm")
        if not (1e3 < resistance < 1e6 and 1e-14 < capacitance < 1e-11):
            raise SimulationError(f"bridge arm of {resistance:.4g} ohm and {capacitance:.4g} F")
        return resistance, capacitance

    def pump_current(self, f, vdd):
        period = 1 / f
        drive = F_PER_DRIVE * period
        t_stop = T_LOOP_EN + (SETTLE_PERIODS + AVERAGE_PERIODS + 1.05) * drive
        body = f""".include {ROOT}/circuits/core.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd vbn 2u
xref vbn vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vrefs vrefs 0 0.5
rref vrefs vref 10k

* CLOCK AND ENABLES
vf fd 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {period / 2 - EDGE} {period})
rf fd f 1k
ven end 0 pwl(0 0 {T_ENABLE} 0 {T_ENABLE + EDGE} {vdd})
ren end en 1k
vle led 0 pwl(0 0 {T_LOOP_EN} 0 {T_LOOP_EN + EDGE} {vdd})
rle led loop_en 1k

xclkgen f en vbn p pb pm qr vdd 0 clkgen
xcore p pb pm qr loop_en vbn vref vint vdd 0 core

* WIRE LOADS
xwp p 0 cparasitic c=12f
xwpb pb 0 cparasitic c=12f
xwpm pm 0 cparasitic c=5f
xwqr qr 0 cparasitic c=5f
xwf f 0 cparasitic c=6f

* VINT HELD
vhold hold 0 {VINT_HOLD}
rhold hold vint 1k

* The pump delivers a few attocoulombs net per period near the lock. With the default charge
* tolerance the average scattered by 0.6 nA from period to period, with chgtol=1e-17 by 0.02 nA
* and with reltol=1e-4 chgtol=1e-16 by 0.0005 nA.
.option {self.tolerances}

.control
set num_threads=1
save v(p) i(vhold)
tran 1n {t_stop:.6e}
let tstart = -1
let tend = -1
meas tran tstart when v(p)={vdd / 2} rise={SETTLE_PERIODS + 1}
meas tran tend when v(p)={vdd / 2} rise={SETTLE_PERIODS + AVERAGE_PERIODS + 1}
if tstart > 0 and tend > tstart
  meas tran iavg avg i(vhold) from=$&tstart to=$&tend
  let ipump = iavg
  let span = tend - tstart
  echo "ipump = $&ipump"
  echo "span = $&span"
else
  echo "no whole drive period"
end
.endc"""
        text = self.deck(f"trial_{self.count + 1:02d}", body, vdd, self.temp)
        span = read_value(text, "span")
        expected = AVERAGE_PERIODS * drive
        if abs(span - expected) > 0.02 * expected:
            raise SimulationError(f"averaged {span:.4g} s at {f:.6g} Hz, expected {expected:.4g} s")
        # A current into VINT leaves through the holding source's positive terminal.
        return read_value(text, "ipump")

    def lock(self, vdd, f_start):
        converged = CONVERGED_PRECISE if self.precise else CONVERGED
        return secant_search(lambda f: self.pump_current(f, vdd), f_start, converged=converged)


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--supply", action="store_true",
                        help="lock at 1.08 V and 1.32 V and print the supply sensitivity")
    args = parser.parse_args(argv)

    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        bench = Bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
                      float(os.environ["SIGNOFF_TEMP"]), precise=args.supply)

        resistance, capacitance = bench.bridge_rc(bench.temp)
        f_start = F_PER_DRIVE * LOCK_FRC / (resistance * capacitance)
        print(f"bridge arm {resistance:.1f} ohm, {capacitance * 1e15:.1f} fF, first trial {f_start / 1e6:.4f} MHz")

        if not args.supply:
            f_lock, slope, trials = bench.lock(bench.vdd, f_start)
            print("trials: " + describe(trials))
            print(f"lock_found = 1")
            print(f"f_lock_mhz = {f_lock / 1e6:.6f}")
            print(f"stable_slope = {1 if slope < 0 else 0}")
            print(f"f_rc = {f_lock / F_PER_DRIVE * resistance * capacitance:.6f}")
            return 0

        locks = {}
        for vdd in (SUPPLY_LOW, SUPPLY_HIGH):
            f_lock, slope, trials = bench.lock(vdd, f_start)
            print(f"{vdd} V trials: " + describe(trials))
            if slope >= 0:
                raise LockError(f"unstable slope at {vdd} V")
            locks[vdd] = f_lock
        r_cold, c_cold = bench.bridge_rc(bench.temp - TC_STEP)
        r_hot, c_hot = bench.bridge_rc(bench.temp + TC_STEP)
        rc_slope = math.log((r_hot * c_hot) / (r_cold * c_cold)) / (2 * TC_STEP)
        print(f"f_108_mhz = {locks[SUPPLY_LOW] / 1e6:.6f}")
        print(f"f_132_mhz = {locks[SUPPLY_HIGH] / 1e6:.6f}")
        print(f"rc_tc_ppm = {rc_slope * 1e6:.2f}")
        print(f"sensitivity_c_per_v = {sensitivity(locks[SUPPLY_LOW], locks[SUPPLY_HIGH], rc_slope):.4f}")
        return 0
    except LockError as error:
        print(f"lockpoint: {error}")
        print("lock_found = 0")
        return 0
    except SimulationError as error:
        print(f"lockpoint: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
