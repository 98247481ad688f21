"""Behavioural second-order single-bit CIFF loop in ngspice, built from the measured OTA and first integrator.

Both integrators are fully differential switched-capacitor integrators with ideal switches and a single-pole
amplifier of the measured gain and GBW. The first one carries the measured Cs/Ci, the kT/C of its Cs on each
side in each phase and the OTA's input noise, all as trnoise sources. The second one has the design's gain and
no noise, and the feed-forward sum and the comparator are ideal. Like spectrum, the module uses the standard
library only.
"""

import math
import subprocess
from pathlib import Path

from sascia import noise

FIGURES = ("gain_db", "gbw_hz", "noise_white_v2_hz", "noise_flicker_v2", "cs_ci", "cs_f")
NOISE_SOURCES = ("ktc", "white", "flicker")

SAMPLES = 16384
SETTLE_CYCLES = 256
SEED = 1

# non-overlap gap and clock edge, as fractions of the period
GAP = 0.01
EDGE = 2.5e-4
SWITCH_ON_OHM = 1e3
SWITCH_OFF_OHM = 1e12
HOLD_F = 1e-9
LATCH_ON_OHM = 0.01
BIT_TOLERANCE = 1e-3
# a comparator that flips within a few latch time constants of the latch opening leaves the hold short of its
# level; the side it was heading to is the decision, and a level nearer zero than this is no decision
DECIDED = 0.5
# the amplifier's pole capacitor; gm and the output resistor follow from gain and GBW
POLE_F = 1e-12
# trnoise points per period for the OTA noise, at least this many per 1/GBW
NOISE_POINTS_PER_GBW = 10

RESULT_FILE = "decisions.txt"


class LoopError(ValueError):
    pass


def _figures(figures):
    values = {}
    for name in FIGURES:
        if figures is None or name not in figures:
            raise LoopError(f"figure {name} is missing")
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LoopError(f"figure {name} is not a finite number: {value!r}")
        values[name] = float(value)
    for name in ("gain_db", "gbw_hz", "cs_ci", "cs_f"):
        if values[name] <= 0:
            raise LoopError(f"figure {name} must be positive, got {values[name]:g}")
    for name in ("noise_white_v2_hz", "noise_flicker_v2"):
        if values[name] < 0:
            raise LoopError(f"figure {name} must not be negative, got {values[name]:g}")
    return values


def coefficients(system):
    """Feed-forward weights of input, first and second integrator output at the comparator.

    The standard loop sums v = x + 2 y1 + y2 for NTF (1 - z^-1)^2. With integrator gains k1 = k2 = k the
    outputs are y1' = k y1 and y2' = k^2 y2, and the sum scaled by k^2 is k^2 x + 2k y1' + y2' (0.25, 1 and 1
    at k = 0.5), which leaves every decision as it was. A linear quantiser in place of the comparator needs the
    gain 1 / k^2 to give the same NTF.
    """
    k1 = k2 = system.integrator_gain
    return {"input": k1 * k2, "first": 2 * k2, "second": 1.0, "linear_gain": 1 / (k1 * k2)}


def signal_bin(samples, system):
    """Largest prime bin at or below a third of the band, so that the second and third harmonics fall in it,
    and bin 3 in a band too short for that."""
    band_bins = samples / (2 * system.osr)
    if band_bins < 5:
        raise LoopError(f"{samples} samples leave {band_bins:g} bins in the band, fewer than a tone needs")
    for candidate in range(max(int(band_bins / 3), 3), 2, -1):
        if all(candidate % divisor for divisor in range(2, int(math.sqrt(candidate)) + 1)):
            return candidate
    raise LoopError(f"{samples} samples leave no prime bin in the lower third of the band")


def noise_step(figures, period):
    """trnoise step of the OTA noise: an even division of the period, fine enough for the amplifier's bandwidth."""
    points = 2 * math.ceil(NOISE_POINTS_PER_GBW * figures["gbw_hz"] * period / 2)
    return period / points


def loop_deck(figures, system, temp_c, samples, settle_cycles, seed, noise_sources=NOISE_SOURCES,
              linear_gain=None, signal=True):
    """ngspice deck of the loop for settle_cycles plus samples clock cycles.

    noise_sources names the trnoise sources that are placed ("ktc", "white", "flicker"). linear_gain, where
    given, replaces the comparator by that gain (decisions then read in full-scale units). signal=False leaves
    the input at its common mode.
    """
    values = _figures(figures)
    unknown = set(noise_sources) - set(NOISE_SOURCES)
    if unknown:
        raise LoopError(f"unknown noise sources {sorted(unknown)}")
    if samples < 1 or settle_cycles < 0 or samples != int(samples) or settle_cycles != int(settle_cycles):
        raise LoopError(f"samples ({samples!r}) and settle_cycles ({settle_cycles!r}) must be whole cycle counts")

    period = 1 / system.fs_hz
    half = period / 2
    gap = GAP * period
    edge = EDGE * period
    cycles = settle_cycles + samples
    stop = (cycles + 1) * period
    weights = coefficients(system)

    # amplifier
    gain = 10 ** (values["gain_db"] / 20)
    gm = 2 * math.pi * values["gbw_hz"] * POLE_F
    resistance = gain / gm

    # first and second integrator
    cs1 = values["cs_f"]
    ci1 = cs1 / values["cs_ci"]
    cs2 = cs1
    ci2 = cs2 / system.integrator_gain

    # input sine
    peak = system.vref_diff * 10 ** (system.test_level_dbfs / 20) if signal else 0.0
    bin_number = signal_bin(samples, system)
    frequency = bin_number * system.fs_hz / samples

    lines = [
        f"* behavioural second-order CIFF loop, {cycles} cycles, seed {seed}",
        f".param vcm_in={system.vcm_in:g} vcmi={system.vcmi:g} vocm={system.vocm:g} vref={system.vref_diff:g}",
        "",
        "* clocks, phase ends on the half-period grid",
        f"Vp1 p1 0 pulse(0 1 {gap - edge / 2:.9e} {edge:.6e} {edge:.6e} {half - gap - edge:.9e} {period:.9e})",
        f"Vp2 p2 0 pulse(0 1 {half + gap - edge / 2:.9e} {edge:.6e} {edge:.6e} {half - gap - edge:.9e} "
        f"{period:.9e})",
        f"Vlatch latch 0 pulse(0 1 {half + gap / 4:.9e} {edge:.6e} {edge:.6e} {gap / 4:.9e} {period:.9e})",
        f".model switch sw vt=0.5 vh=0 ron={SWITCH_ON_OHM:g} roff={SWITCH_OFF_OHM:g}",
        f".model latchswitch sw vt=0.5 vh=0 ron={LATCH_ON_OHM:g} roff={SWITCH_OFF_OHM:g}",
        "",
        "* input sine and common modes",
        f"Vcmin cmin 0 {system.vcm_in:g}",
        f"Vcmi cmi 0 {system.vcmi:g}",
        f"Vocm cmo 0 {system.vocm:g}",
        f"Vinp inp cmin sin(0 {peak / 2:.9e} {frequency:.9e})",
        f"Vinn inn cmin sin(0 {-peak / 2:.9e} {frequency:.9e})",
        "",
        "* single-bit DAC, references centred on the input common mode",
        "Bdacp dacp 0 v = v(cmin) + 0.5 * vref * v(decision)",
        "Bdacn dacn 0 v = v(cmin) - 0.5 * vref * v(decision)",
        "",
    ]

    # kT/C of Cs. trnoise ramps between its points, and an amplifier of finite GBW would lag such a ramp at the
    # end of phase 2, so each value is taken at a point and held through its phase.
    ktc = math.sqrt(noise.sampled_noise_power(cs1, temp_c))
    lines.append("* first integrator")
    if "ktc" in noise_sources:
        lines += [
            f"Vtake1 take1 0 pulse(0 1 {period - 1.5 * edge:.9e} {edge:.6e} {edge:.6e} {edge:.6e} {period:.9e})",
            f"Vtake2 take2 0 pulse(0 1 {half - 1.5 * edge:.9e} {edge:.6e} {edge:.6e} {edge:.6e} {period:.9e})",
        ]
    for side, source, dac in (("p", "inp", "dacp"), ("n", "inn", "dacn")):
        if "ktc" in noise_sources:
            for phase, node in ((1, source), (2, dac)):
                lines += [
                    f"Vdraw{phase}{side} draw{phase}{side} 0 dc 0 trnoise({ktc:.6e} {half:.9e} 0 0)",
                    f"Stake{phase}{side} draw{phase}{side} held{phase}{side} take{phase} 0 latchswitch",
                    f"Cheld{phase}{side} held{phase}{side} 0 {HOLD_F:g}",
                    f"Ektc{phase}{side} {node} s{phase}{side} held{phase}{side} 0 1",
                ]
        else:
            lines += [f"Vktc1{side} {source} s1{side} 0", f"Vktc2{side} {dac} s2{side} 0"]
        lines += [
            f"Sin1{side} s1{side} top1{side} p1 0 switch",
            f"Sdac1{side} s2{side} top1{side} p2 0 switch",
            f"Cs1{side} top1{side} bottom1{side} {cs1:.6e}",
            f"Scm1{side} bottom1{side} cmi p1 0 switch",
            f"Ssum1{side} bottom1{side} x1{side} p2 0 switch",
            f"Ci1{side} x1{side} y1{side} {ci1:.6e}",
        ]

    # OTA noise, differential and referred to its input
    white = values["noise_white_v2_hz"] if "white" in noise_sources else 0.0
    flicker = values["noise_flicker_v2"] if "flicker" in noise_sources else 0.0
    if white or flicker:
        step = noise_step(values, period)
        # trnoise's white points have a one-sided density of 2 NA^2 NT; its 1/f part with exponent 1
        # has NAMP^2 / (pi f)
        amplitude = math.sqrt(white / (2 * step))
        flicker_amplitude = math.sqrt(math.pi * flicker)
        lines.append(f"Vota noise 0 dc 0 trnoise({amplitude:.6e} {step:.9e} {1 if flicker else 0} "
                     f"{flicker_amplitude:.6e})")
    else:
        lines.append("Vota noise 0 0")
    lines += [f"Xota1 x1p x1n y1p y1n noise cmo amplifier", ""]

    lines.append("* second integrator, noiseless")
    for side in ("p", "n"):
        lines += [
            f"Sin2{side} y1{side} top2{side} p1 0 switch",
            f"Scmo2{side} top2{side} cmo p2 0 switch",
            f"Cs2{side} top2{side} bottom2{side} {cs2:.6e}",
            f"Scm2{side} bottom2{side} cmi p1 0 switch",
            f"Ssum2{side} bottom2{side} x2{side} p2 0 switch",
            f"Ci2{side} x2{side} y2{side} {ci2:.6e}",
        ]
    lines += ["Xota2 x2p x2n y2p y2n 0 cmo amplifier", ""]

    lines += [
        "* feed-forward sum and comparator, held from the end of phase 1 through phase 2",
        f"Bsum sum 0 v = {weights['input']:.6g} * (v(inp) - v(inn)) + {weights['first']:.6g} * (v(y1p) - v(y1n))"
        f" + {weights['second']:.6g} * (v(y2p) - v(y2n))",
    ]
    if linear_gain is None:
        lines.append("Bcompare compare 0 v = v(sum) >= 0 ? 1 : -1")
    else:
        lines.append(f"Bcompare compare 0 v = {linear_gain:.9g} * v(sum) / vref")
    lines += [
        "Slatch compare decision latch 0 latchswitch",
        f"Chold decision 0 {HOLD_F:g}",
        "",
        "* single-pole amplifier, inverting from x to y",
        ".subckt amplifier xp xn yp yn noise cm",
        "Einput input noise xp xn 1",
        f"Gm pole 0 input 0 {gm:.9e}",
        f"Rout pole 0 {resistance:.9e}",
        f"Cpole pole 0 {POLE_F:g}",
        "Ep yp cm pole 0 0.5",
        "En yn cm pole 0 -0.5",
        ".ends",
        "",
        ".options interp method=gear",
        f".tran {period:.9e} {stop:.9e}",
        ".control",
        "save v(decision)",
        "run",
        f"wrdata {RESULT_FILE} v(decision)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(figures, system, temp_c, folder, samples=SAMPLES, settle_cycles=SETTLE_CYCLES, seed=SEED,
        noise_sources=NOISE_SOURCES, linear_gain=None, signal=True):
    """Runs the loop in ngspice (batch, one thread) in folder and returns the samples decisions after settling.

    The decisions are +1 and -1, or with linear_gain the comparator's input times that gain in full-scale units.
    The seed is written as rndseed, but ngspice 45 draws trnoise values apart from it, so two runs with one seed
    differ (about 15 percent in in-band kT/C power at 16384 samples).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = loop_deck(figures, system, temp_c, samples, settle_cycles, seed, noise_sources, linear_gain, signal)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset rndseed={seed}\n")
    (folder / "loop.spice").write_text(deck)
    (folder / RESULT_FILE).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "loop.spice"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "loop.log").write_text(log)
    if result.returncode != 0 or "error" in log.lower() or "ouch" in log.lower():
        tail = "\n".join(log.splitlines()[-10:])
        raise LoopError(f"ngspice failed on {folder / 'loop.spice'}:\n{tail}")
    decisions = read_decisions(folder / RESULT_FILE, 1 / system.fs_hz, int(settle_cycles), int(samples))
    if linear_gain is not None:
        return decisions
    return [_bit(value, cycle) for cycle, value in enumerate(decisions, start=settle_cycles)]


def _bit(value, cycle):
    if DECIDED <= abs(value) < 1 + BIT_TOLERANCE:
        return math.copysign(1.0, value)
    raise LoopError(f"the decision of cycle {cycle} is {value:g}, neither +1 nor -1")


def read_decisions(path, period, settle_cycles, samples):
    """Decision of each cycle after settling, read at the end of its phase 2 (the cycle's last point)."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            time, value = (float(field) for field in fields)
        except ValueError:
            raise LoopError(f"{path} line {number} is not a time and a value: {line!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise LoopError(f"{path} line {number} is not finite: {line!r}")
        rows.append((time, value))

    needed = settle_cycles + samples + 1
    if len(rows) < needed:
        raise LoopError(f"{path} holds {len(rows)} points, the run needs {needed}")
    decisions = []
    for cycle in range(settle_cycles, settle_cycles + samples):
        time, value = rows[cycle + 1]
        if abs(time - (cycle + 1) * period) > 1e-3 * period:
            raise LoopError(f"{path}: point {cycle + 1} is at {time:.9e} s, not at the end of cycle {cycle}")
        decisions.append(value)
    return decisions
