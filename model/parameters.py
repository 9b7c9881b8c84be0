# ------------------------------------------------------------------------------------------------------------
# parameters.py   Model parameters from short decks at one corner
# ------------------------------------------------------------------------------------------------------------
"""The phase-domain model's parameters, measured on the IP's own cells at the corner under test.

Four decks, five with the second frequency, run side by side, one ngspice process (one thread) each:

- path, once a frequency: the forward path of the line bench stepped through the positions of SCHEDULE at
  2.0 GHz and of HANDOVERS at 1.6 GHz. It gives the 16 tap delays, the interpolator's curve over interval 7
  with the handovers at both its ends, and the driver's delay.
- fixed: the driver behind a coarse cell, three sections of the spine stand-in and the detector, which give the
  spine (first and last section and 28 times the middle one) and both buffers.
- detector: the returned clock walks through the sampler's flip point and back; the mean of the two flips at
  the pins is the offset, their distance the band over which dec keeps its state.
- bias: bias_gen alone from the loop deck's supply ramp, then a standby and a wake.

D(P) at a frequency is stitched: D(32k + f) = A_k + (A_(k+1) - A_k) h(f), with A_k = t_k + c_side(k) the delay
with every unit on tap k, t_k the tap delay, c the mux and interpolator delay of that tap's side, and h the
interpolator's normalised curve measured over interval 7. At the handovers next to interval 7 the measured
delays depart from the stitched curve by a few ps; that departure, one for each side whose select changes,
is added at every handover of the same side and tapered to zero over TAPER positions.

sigma, the rms jitter at the detector, is an estimate: the model bench takes it from the noise bench's cell decks
(model/bench.py), and the loop bench keeps SIGMA_ESTIMATE.
"""

import concurrent.futures
import dataclasses
import math
import os
import pathlib
import subprocess

import numpy

from common import cpu, jitter, line_codes, measure, position
from model.plant import POSITIONS, Parameters

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARENTS = ["coarse_line", "mux8", "spine"]

# Positions of the path deck: both handovers of interval 7 and its interior every eighth unit.
SCHEDULE = [222, 223, 224, 225, 234, 242, 250, 255, 256, 257, 258]
# At the other frequency only the handovers run; the interior of the curve is the first frequency's, moved
# to meet the handovers. At tt this gave D(P) within 0.09 ps of a 1.6 GHz deck on the whole schedule.
HANDOVERS = [222, 223, 224, 225, 255, 256, 257, 258]
CURVE_INTERVAL = 7
# Each position is held three periods and read from its last two edges: at ss and 2.0 GHz the output
# alternates by up to 12 ps from one edge to the next after a handover, and the path settles for 8 ns.
HOLD = {"hold": 3, "late": 1, "extra": 4}
WARM_NS = 8.0
# The path decks take steps of at most 10 ps, with KLU. Against 5 ps and the default solver at tt and ss this
# moved no fine step by more than 0.14 ps and D(P) by 0.4 to 6.5 ps, which the model's lock points absorb,
# for 0.42 to 0.45 of the CPU. At 12.5 ps the 1.6 GHz deck's last two edges of a position differed by 0.8 ps.
# The fixed and detector decks keep 5 ps: at 10 ps the buffers' skew moved by 0.8 ps and a flip by one step
# of the walk, and KLU gave them nothing.
PATH_STEP_PS = 10
FIXED_NS = 12.0
TAPER = 4
SETTLED = 0.5e-12

# sigma, rms jitter at the detector, where no cell deck has run: a budget, not a simulation. The line's random
# jitter is budgeted at 0.4 ps and the reference from the PLL and the detector's own input noise at 0.3 ps
# together; their root sum is 0.5 ps.
SIGMA_ESTIMATE = 0.5e-12

DETECTOR_HOLD_NS = 6.0
DETECTOR_SPAN_PS = 12.0
DETECTOR_STEP_PS = 1.0

# bias_ready has 1.5 us to rise after the supply ramp and again after the wake. A wake of 1.28 us alone
# costs the relock row's 128 updates at 1.6 GHz, so every wake that can fail the row reads as a figure. The
# circuit is quiet between its events, so steps of up to 1 ns serve, within 0.6 ns of 0.1 ns steps at tt.
BIAS_STANDBY_NS = 1500.0
BIAS_OFF_NS = 100.0
BIAS_STOP_NS = 3100.0
BIAS_STEP_NS = 1.0


class DeckError(RuntimeError):
    """A deck that did not run, or whose waveform cannot give the figure."""


# The decks with the extracted detector run KLU, with 1e12 ohm from every node to ground (rshunt) that its
# floating metal pieces need for KLU's pivots: the detector bench ran 2.4 times faster so, with the same figures.
DETECTOR_SOLVER = "klu rshunt=1e12"


# ---------------------------------------------------------------- running a deck

def run(folder, name, text):
    """Runs one deck in batch mode; returns the log text."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    table = folder / f"{name}.txt"
    table.unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or not table.exists() or "Timestep too small" in text or "simulation(s) aborted" in text:
        raise DeckError(f"ngspice failed on {path} at corner {os.environ.get('SIGNOFF_CORNER', '?')}: see {name}.log")
    return text


def header(environment):
    includes = "\n".join(f".include {ROOT}/cells/top/{name}.sp" for name in PARENTS)
    return f""".include {environment['header']}
.include {environment['netlist']}
{includes}
.param vdd={environment['vdd']} vcc={environment['vcc']}"""


# ---------------------------------------------------------------- path and fixed decks

TAPS = [f"t{k}" for k in range(16)]
PATH_COLUMNS = ["ckin", "ibuf", *TAPS, "interp", "ckout"]
SECTIONS = 30
FIXED_COLUMNS = ["ckin", "interp", "ckout", "b1", "b2", "ckret", "bref", "bret"]


def path_deck(environment, frequency, schedule=SCHEDULE):
    """The forward path of the line bench (benches/forward_path.inc), stepped through schedule."""
    period = 1 / frequency
    events, periods = line_codes.changes(schedule, **HOLD)
    sources = "\n".join(line_codes.source(name, line) for name, line in events.items())
    warm = math.ceil(WARM_NS * 1e-9 / period)
    stop = (warm + periods) * period
    taps = " ".join(f"v(t{k}p)-v(t{k}n)" for k in range(16))
    return f"""* Cuydel model parameters: forward path at {frequency / 1e9:g} GHz
{header(environment)}
.param period={period:.6g} warm={{{warm}*period}}
{sources}
.include {ROOT}/benches/forward_path.inc

.options method=trap reltol=1e-3 klu
.control
tran 2p {stop:.6g} 0 {PATH_STEP_PS}p
wrdata path.txt v(ckinp)-v(ckinn) v(inp)-v(inn) {taps} v(yp)-v(yn) v(outp)-v(outn)
rusage time
.endc
.end
"""


def fixed_deck(environment, frequency):
    """Driver and three spine sections into the detector; a coarse cell stands in for the interpolator.

    Three of the stand-in's thirty sections run, because its couplings settle over tens of ns: the first,
    driven by the driver, a middle one loaded by the next segment as the other 27 are, and the last
    with the far-end pair into the detector.
    """
    period = 1 / frequency
    return f"""* Cuydel model parameters: driver, spine sections and detector buffers at {frequency / 1e9:g} GHz
{header(environment)}
.param period={period:.6g}

* supplies; the spine stand-in has its own, outside the IP
Vvcc       vcc     0  {{vcc}}
Vvdd       vdd     0  {{vdd}}
Vspine     vcc_sp  0  {{vcc}}

* tail bias stand-in, (vcc - Vgs) over rsil as in the block benches; the spine has its own bias
XRref      vcc     vbn     0  rsil  w=0.5u l=700u
XMref      vbn     vbn     0  0  sg13_lv_nmos  w=1u  l=0.5u  ng=1
Xspbias    vcc_sp 0 vbn_sp cm_sp                                     spine_bias

* reference clock: 50 ohm, 30 ps edges, from its common mode so that every pair and every coupling
* capacitor of the spine starts balanced; from a logic level the spine settled over tens of ns at ss
Vckp       srcp    vcc  pwl(0 -0.15 1n -0.15 1.015n 0 1.03n 0 {{1n+period/2}} 0 {{1.03n+period/2}} -0.3
+                            {{1n+period}} -0.3 {{1.03n+period}} 0 r=1.03n)
Vckn       srcn    vcc  pwl(0 -0.15 1n -0.15 1.015n -0.3 1.03n -0.3 {{1n+period/2}} -0.3 {{1.03n+period/2}} 0
+                            {{1n+period}} 0 {{1.03n+period}} -0.3 r=1.03n)
Rsrcp      srcp    ckinp  50
Rsrcn      srcn    ckinn  50

* IBUF, a coarse cell for the interpolator's output, and the driver
Xibuf      vcc 0 vbn ckinp ckinn inp inn                             cml_buf
Xstage     vcc 0 vbn inp inn yp yn                                   cml_delay
Xdriver    vcc 0 vbn yp yn ckoutp ckoutn                             cml_driver

* first, middle and last section of the spine stand-in, then its far-end pair at the detector's pins
XS1        ckoutp ckoutn a1p a1n cm_sp 0                             spine_seg
XR1        vcc_sp 0 vbn_sp a1p a1n b1p b1n                           spine_rep
XS2        b1p b1n a2p a2n cm_sp 0                                   spine_seg
XR2        vcc_sp 0 vbn_sp a2p a2n b2p b2n                           spine_rep
XS3        b2p b2n a3p a3n cm_sp 0                                   spine_seg
XR3        vcc_sp 0 vbn_sp a3p a3n b3p b3n                           spine_rep
XD1        vcc_sp 0 vbn_sp b3p b3n ckretp ckretn                     spine_rep
XD2        vcc_sp 0 vbn_sp b3p b3n ckretp ckretn                     spine_rep

* detector at the pins, with the dummy IBUF load on ckret
Xdet       vcc 0 vbn ckinp ckinn ckretp ckretn decp decn             detector
Xdummy     vcc 0 vbn ckretp ckretn dummyp dummyn                     cml_buf
Xdecconv   vcc vdd 0 vbn decp decn dec                               cml2cmos

.options method=trap reltol=1e-3 {DETECTOR_SOLVER}
.control
tran 2p {FIXED_NS}n 0 5p
wrdata fixed.txt v(ckinp)-v(ckinn) v(yp)-v(yn) v(ckoutp)-v(ckoutn) v(b1p)-v(b1n) v(b2p)-v(b2n) v(ckretp)-v(ckretn) v(xdet.rbp)-v(xdet.rbn) v(xdet.tbp)-v(xdet.tbn)
rusage time
.endc
.end
"""


def following(edges, after, limit):
    """The first edge at or after each time in after, which must come within limit of it."""
    edges = numpy.asarray(edges, float)
    index = numpy.searchsorted(edges, after)
    if numpy.any(index >= edges.size):
        raise measure.MeasureError("an edge has no following edge")
    found = edges[index]
    if numpy.any(found - after > limit):
        raise measure.MeasureError(f"a following edge comes {numpy.max(found - after) * 1e12:.0f} ps late, over {limit * 1e12:.0f} ps")
    return found


def chain(time, columns, names, start, period, count=4):
    """Mean delay from the first column to each later one, following rising edges stage by stage.

    count input edges from start are followed; each stage's edge must come within one period of the edge before.
    """
    inputs = measure.crossings(time, columns[names[0]])
    inputs = inputs[inputs >= start][:count]
    if inputs.size < count:
        raise measure.MeasureError(f"{inputs.size} input edges after {start * 1e9:.2f} ns, {count} needed")
    delays, edge = {}, inputs
    for name in names[1:]:
        edge = following(measure.crossings(time, columns[name]), edge, period)
        delays[name] = float(numpy.mean(edge - inputs))
    return delays


def settled_chain(time, columns, names, period, tolerance=SETTLED):
    """chain() over the last two input edges that reach the last stage within the run; they must agree."""
    inputs = measure.crossings(time, columns[names[0]])
    found = []
    for start in inputs[::-1]:
        try:
            found.append(chain(time, columns, names, start, period, count=1))
        except measure.MeasureError:
            if found:
                raise
            continue
        if len(found) == 2:
            break
    if len(found) < 2:
        raise measure.MeasureError(f"fewer than two edges pass from {names[0]} to {names[-1]}")
    drift = abs(found[0][names[-1]] - found[1][names[-1]])
    if drift > tolerance:
        raise measure.MeasureError(f"{names[0]} to {names[-1]} has not settled: the last two edges differ by {drift * 1e12:.2f} ps")
    return {name: 0.5 * (found[0][name] + found[1][name]) for name in names[1:]}


def hold_ends(frequency, schedule=SCHEDULE):
    period = 1 / frequency
    warm = math.ceil(WARM_NS * 1e-9 / period)
    return [(warm + stop) * period for stop in line_codes.ends(schedule, **HOLD)]


def path_delays(time, columns, frequency, schedule=SCHEDULE):
    """Tap delays and each scheduled position's delay, ckin at the pins to the interpolator output."""
    period = 1 / frequency
    ends = hold_ends(frequency, schedule)

    # taps, one stage after another, over four edges in the middle of the run
    taps = chain(time, columns, ["ckin", "ibuf", *TAPS], ends[len(ends) // 2] - 4.25 * period, period)
    tap = numpy.array([taps[name] for name in TAPS])
    if not numpy.all(numpy.diff(tap) > 0):
        raise measure.MeasureError("tap delays do not grow along the line")

    # each position: its last interpolator edge, from the edge of tap k before it
    outputs = measure.crossings(time, columns["interp"])
    found = {}
    for place, end in zip(schedule, ends):
        interval = place // position.UNITS
        last = outputs[(outputs < end - 0.25 * period) & (outputs >= end - 2.25 * period)]
        if last.size != 2:
            raise measure.MeasureError(f"{last.size} interpolator edges in the last two periods of position {place}")
        tap_edges = measure.crossings(time, columns[TAPS[interval]])
        gaps = []
        for edge in last:
            before = tap_edges[tap_edges <= edge]
            if before.size == 0:
                raise measure.MeasureError(f"no edge of tap {interval} before position {place}'s output")
            gaps.append(edge - before[-1])
        found[place] = tap[interval] + float(numpy.mean(gaps))

    # driver into the spine's first segment, over the last hold
    driver = chain(time, columns, ["interp", "ckout"], ends[-1] - 2.25 * period, period, count=2)["ckout"]
    return tap, found, driver


def fixed_delays(time, columns, frequency):
    """Spine and both detector buffers, each followed stage by stage over the run's last edges.

    The driver's own delay here, behind a coarse cell, is printed but not used: the path decks give it behind
    the interpolator.
    """
    period = 1 / frequency
    forward = settled_chain(time, columns, ["interp", "ckout", "b1", "b2", "ckret", "bret"], period)
    reference = settled_chain(time, columns, ["ckin", "bref"], period)
    first, middle = forward["b1"] - forward["ckout"], forward["b2"] - forward["b1"]
    last = forward["ckret"] - forward["b2"]
    return {"driver_behind_cell": forward["ckout"], "spine": first + (SECTIONS - 2) * middle + last,
            "returned_buffer": forward["bret"] - forward["ckret"], "reference_buffer": reference["bref"]}


def stitch(tap, measured, template=None):
    """D(P) for P = 0..479 from the tap delays and the positions measured about interval 7.

    With a template curve (another frequency's), the curve is the template moved to meet the units measured
    here, the move interpolated linearly between them. Returns D(P), the interpolator's normalised curve and
    the departures at the handovers by side.
    """
    k = CURVE_INTERVAL
    start, stop = k * position.UNITS, (k + 1) * position.UNITS
    if start not in measured or stop not in measured:
        raise measure.MeasureError(f"positions {start} and {stop} were not measured")

    # mux and interpolator delay of each side: interval 7 runs from odd tap 7 to even tap 8
    side = {1: measured[start] - tap[k], 0: measured[stop] - tap[k + 1]}
    anchor = numpy.array([tap[j] + side[j % 2] for j in range(16)])

    # normalised interpolator curve, interpolated between the measured units
    units = sorted(place - start for place in measured if start <= place <= stop)
    rise = numpy.array([measured[start + u] - measured[start] for u in units]) / (measured[stop] - measured[start])
    every = numpy.arange(position.UNITS + 1)
    if template is None:
        curve = numpy.interp(every, units, rise)
    else:
        template = numpy.asarray(template, float)
        curve = template + numpy.interp(every, units, rise - template[units])

    delay = numpy.empty(POSITIONS)
    for place in range(POSITIONS):
        interval, fine = divmod(place, position.UNITS)
        delay[place] = anchor[interval] + (anchor[interval + 1] - anchor[interval]) * curve[fine]

    # handovers: the departure next to each measured boundary, by the side whose select moves there, is
    # applied at every boundary of that side and tapered to zero over TAPER positions into the interval
    # beyond, so that the splice makes no flat step
    departure = {}
    for boundary in (start, stop):
        moving = "even" if position.decode(boundary - 1)[0] != position.decode(boundary)[0] else "odd"
        departure[moving] = {place - boundary: measured[place] - delay[place] for place in measured
                             if 0 < abs(place - boundary) <= 2 and not start < place < stop}
    correction = numpy.zeros(POSITIONS)
    for boundary in range(position.UNITS, POSITIONS, position.UNITS):
        moving = "even" if position.decode(boundary - 1)[0] != position.decode(boundary)[0] else "odd"
        found = departure.get(moving, {})
        if not found:
            continue
        outer = max(found, key=abs)
        direction = 1 if outer > 0 else -1
        for offset, value in found.items():
            if 0 <= boundary + offset < POSITIONS:
                correction[boundary + offset] = value
        for step in range(1, TAPER + 1):
            place = boundary + outer + direction * step
            if 0 <= place < POSITIONS:
                correction[place] = found[outer] * (1 - step / (TAPER + 1))
    return delay + correction, curve, departure


# ---------------------------------------------------------------- detector deck

def detector_deck(environment, frequency):
    period = 1 / frequency
    cycles = round(2 * DETECTOR_SPAN_PS / DETECTOR_STEP_PS)
    hold = DETECTOR_HOLD_NS * 1e-9
    walk = cycles * period
    stop = hold + 2 * walk + 2 * period
    low, high = -DETECTOR_SPAN_PS, DETECTOR_SPAN_PS
    return f"""* Cuydel model parameters: detector offset at {frequency / 1e9:g} GHz
{header(environment)}
.param period={period:.6g}

* supplies and the tail bias stand-in of the block benches
Vvcc       vcc     0  {{vcc}}
Vvdd       vdd     0  {{vdd}}
XRref      vcc     vbn     0  rsil  w=0.5u l=700u
XMref      vbn     vbn     0  0  sg13_lv_nmos  w=1u  l=0.5u  ng=1

* clocks: sines through 50 ohm, each shaped by a CML buffer; the returned clock's skew walks up and back
Vskew      skew    0  pwl(0 {low} {hold:.6g} {low} {hold + walk:.6g} {high} {hold + 2 * walk:.6g} {low})
Vsrp       srefp   0  sin({{vcc-0.15}}  0.3 {frequency:.6g} 0 0 90)
Vsrn       srefn   0  sin({{vcc-0.15}} -0.3 {frequency:.6g} 0 0 90)
Bstp       sretp   0  v = {{vcc-0.15}} + 0.3*cos(6.283185307*(time - v(skew)*1e-12)/{{period}})
Bstn       sretn   0  v = {{vcc-0.15}} - 0.3*cos(6.283185307*(time - v(skew)*1e-12)/{{period}})
Rsrp       srefp   irefp  50
Rsrn       srefn   irefn  50
Rstp       sretp   iretp  50
Rstn       sretn   iretn  50
Xshref     vcc 0 vbn irefp irefn ckinp ckinn                         cml_buf
Xshret     vcc 0 vbn iretp iretn ckretp ckretn                       cml_buf

* detector at the pins with IBUF on ckin and its dummy on ckret
Xibuf      vcc 0 vbn ckinp ckinn inp inn                             cml_buf
Xdummy     vcc 0 vbn ckretp ckretn dummyp dummyn                     cml_buf
Xdet       vcc 0 vbn ckinp ckinn ckretp ckretn decp decn             detector
Xdecconv   vcc vdd 0 vbn decp decn dec                               cml2cmos

.options method=trap reltol=1e-3 {DETECTOR_SOLVER}
.control
tran 2p {stop:.6g} 0 5p
wrdata detector.txt v(ckinp)-v(ckinn) v(ckretp)-v(ckretn) v(decp)-v(decn)
rusage time
.endc
.end
"""


def flips(time, columns, frequency, hold):
    """Pin skews where dec rises on the upward walk and falls on the downward one.

    dec is read half a period after each returned edge, clear of the sampler's clock-to-output time and of
    the short dips it makes near its flip. A flip is the first edge after which dec reads the new state
    twice running, taken midway between that edge's skew and the one before.
    """
    period = 1 / frequency
    reference = measure.crossings(time, columns["ckin"])
    returned = measure.crossings(time, columns["ckret"])
    returned = returned[returned + period / 2 < time[-1]]
    skew = measure.phase_errors(reference, returned, period)
    state = numpy.interp(returned + period / 2, time, columns["dec"]) > 0
    cycles = round(2 * DETECTOR_SPAN_PS / DETECTOR_STEP_PS)
    turn = hold + cycles * period
    result = []
    for rising, start, stop in ((True, hold, turn), (False, turn, turn + cycles * period)):
        inside = numpy.nonzero((returned > start) & (returned < stop))[0]
        if inside.size < 3:
            raise measure.MeasureError("fewer than three returned edges in a walk")
        if state[inside[0]] == rising:
            raise measure.MeasureError(f"dec is already {'high' if rising else 'low'} where its walk starts")
        found = [index for index in inside[1:-1] if state[index] == rising and state[index + 1] == rising
                 and state[index - 1] != rising]
        if not found:
            raise measure.MeasureError(f"dec does not {'rise' if rising else 'fall'} during its walk")
        result.append(float(numpy.mean(skew[found[0] - 1:found[0] + 1])))
    return result


# ---------------------------------------------------------------- bias deck

def bias_deck(environment):
    return f"""* Cuydel model parameters: bias_gen from the loop deck's supply ramp, standby and wake
{header(environment)}

* supplies ramp from zero as in the loop deck; tails_on from the logic's standard cell
Vvcc       vcc     0  pwl(0 0 2n {{vcc}})
Vvdd       vdd     0  pwl(0 0 2n {{vdd}})
Vtails     ton     0  pwl(0 0 2n {{vdd}} {BIAS_STANDBY_NS}n {{vdd}} {BIAS_STANDBY_NS + 0.1}n 0 {BIAS_STANDBY_NS + BIAS_OFF_NS}n 0 {BIAS_STANDBY_NS + BIAS_OFF_NS + 0.1}n {{vdd}})
Rtails     ton     tails_on  1k
Xbias      vcc vdd 0 tails_on bias_ready vbn                         bias_gen

{jitter.VBN_LOAD}
.options method=trap reltol=1e-3
.control
tran 0.1n {BIAS_STOP_NS}n 0 {BIAS_STEP_NS}n
wrdata bias.txt v(tails_on) v(bias_ready)
rusage time
.endc
.end
"""


def bias_times(time, columns, vdd):
    """Cold: supply ramp start to bias_ready; wake: tails_on rising to bias_ready rising."""
    ready = measure.crossings(time, columns["ready"], vdd / 2)
    before = ready[ready < BIAS_STANDBY_NS * 1e-9]
    if before.size == 0:
        raise measure.MeasureError("bias_ready never rises before standby")
    falls = measure.crossings(time, columns["ready"], vdd / 2, rising=False)
    woken = measure.crossings(time, columns["tails_on"], vdd / 2)
    woken = woken[woken > (BIAS_STANDBY_NS + 1) * 1e-9]
    if not numpy.any((falls > BIAS_STANDBY_NS * 1e-9) & (falls < (BIAS_STANDBY_NS + BIAS_OFF_NS) * 1e-9)):
        raise measure.MeasureError("bias_ready does not fall in standby")
    if woken.size == 0:
        raise measure.MeasureError("tails_on does not rise again")
    again = ready[ready > woken[0]]
    if again.size == 0:
        raise measure.MeasureError("bias_ready does not rise after the wake")
    return float(before[-1]), float(again[0] - woken[0])


# ---------------------------------------------------------------- all decks

@dataclasses.dataclass
class Measured:
    """Everything the decks gave at one corner."""
    corner: str
    taps: dict           # frequency: tap delays, s
    positions: dict      # frequency: {P: delay to the interpolator output, s}
    drivers: dict        # frequency: driver delay behind the interpolator, s
    delays: dict         # driver, spine, returned and reference buffers, s, at FIXED_FREQUENCY
    flip_rise: float     # pin skew where dec rises on the upward walk, s
    flip_fall: float     # and where it falls on the way back
    bias_time: float
    wake_time: float
    cpu_seconds: float
    full: float          # the frequency whose path deck ran the whole SCHEDULE


FIXED_FREQUENCY = 2.0e9


def environment_from_signoff():
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": os.environ["SIGNOFF_VDD"], "vcc": os.environ["SIGNOFF_VCC"],
            "corner": os.environ.get("SIGNOFF_CORNER", "?")}


def measure_corner(folder, environment, frequencies=(2.0e9, 1.6e9), bias=True, workers=None):
    """Runs every deck in folder, workers at a time (all side by side by default), one ngspice process each, and
    reduces them.

    The decks share nothing, so running them at once changes no figure and leaves the model bench's wall time
    at its longest deck's. Without bias the bias deck is left out, and bias and wake times read zero: a loop
    that starts with its bias up, as the loop bench's does, never waits for them.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def deck(name, text, columns, reduction, *arguments):
        """Runs deck NAME and reduces its table; a reduction that fails names the deck and the corner."""
        seconds = cpu.seconds(run(folder, name, text.replace(f"wrdata {name.split('_')[0]}.txt", f"wrdata {name}.txt")))
        try:
            return seconds, reduction(*measure.read_table(folder / f"{name}.txt", columns), *arguments)
        except measure.MeasureError as error:
            raise DeckError(f"{folder / name}.sp at corner {environment.get('corner', '?')}: {error}") from None

    jobs = {}
    for frequency in frequencies:
        name = f"path_{frequency / 1e9:.1f}".replace(".", "g")
        schedule = SCHEDULE if frequency == frequencies[0] else HANDOVERS
        jobs[frequency] = (name, path_deck(environment, frequency, schedule), PATH_COLUMNS, path_delays, frequency,
                           schedule)
    jobs["fixed"] = ("fixed", fixed_deck(environment, FIXED_FREQUENCY), FIXED_COLUMNS, fixed_delays,
                     FIXED_FREQUENCY)
    jobs["detector"] = ("detector", detector_deck(environment, FIXED_FREQUENCY), ["ckin", "ckret", "dec"], flips,
                        FIXED_FREQUENCY, DETECTOR_HOLD_NS * 1e-9)
    if bias:
        jobs["bias"] = ("bias", bias_deck(environment), ["tails_on", "ready"], bias_times, float(environment["vdd"]))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or len(jobs)) as pool:
        futures = {key: pool.submit(deck, *job) for key, job in jobs.items()}
        # every deck is waited for, so a failure is raised only once none is still running
        concurrent.futures.wait(futures.values())
        results = {key: future.result() for key, future in futures.items()}
    seconds = sum(spent for spent, _ in results.values())

    taps, positions, drivers = {}, {}, {}
    for frequency in frequencies:
        taps[frequency], positions[frequency], drivers[frequency] = results[frequency][1]
    delays = results["fixed"][1]
    rise, fall = results["detector"][1]
    bias_time = wake_time = 0.0
    if bias:
        bias_time, wake_time = results["bias"][1]
    measured = Measured(environment.get("corner", "?"), taps, positions, drivers, delays, rise, fall, bias_time,
                        wake_time, seconds, frequencies[0])
    for frequency in frequencies:
        curve(measured, frequency)
    return measured


def curve(measured, frequency):
    """D(P) at frequency, stitched on the full schedule's curve where only the handovers ran."""
    template = None
    if frequency != measured.full:
        template = stitch(measured.taps[measured.full], measured.positions[measured.full])[1]
    return stitch(measured.taps[frequency], measured.positions[frequency], template)


def parameters(measured, frequency, sigma=SIGMA_ESTIMATE):
    """Model parameters at one frequency from a corner's measurements.

    D(P) runs from ckin at the pins to the interpolator output, D_fix is the driver, spine and returned
    buffer, and D_ref the reference buffer, so e is the skew at the sampler's inputs and e - skew the error at
    the pins. The detector deck finds dec's flip as a skew at the pins; t_os refers it to the sampler's inputs.
    The spine, the buffers and the offset are measured at FIXED_FREQUENCY and taken as they are at the other
    frequency; the driver comes from each frequency's path deck.
    """
    delay, _, _ = curve(measured, frequency)
    fixed = measured.delays
    skew = fixed["returned_buffer"] - fixed["reference_buffer"]
    flip = 0.5 * (measured.flip_rise + measured.flip_fall)
    return Parameters(
        frequency=frequency, delay=delay,
        fixed=measured.drivers[frequency] + fixed["spine"] + fixed["returned_buffer"],
        reference=fixed["reference_buffer"],
        offset=-(flip + skew), sigma=sigma, skew=skew, band=max(measured.flip_rise - measured.flip_fall, 0.0),
        bias_time=measured.bias_time, wake_time=measured.wake_time,
        source=f"decks at {measured.corner}, {frequency / 1e9:g} GHz; sigma estimated")
