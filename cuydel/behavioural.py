# ------------------------------------------------------------------------------------------------------------
# behavioural.py   Closed loop on behavioural blocks around the RTL
# ------------------------------------------------------------------------------------------------------------
"""The loop with every analog block behavioural, and the same logic in d_cosim.

The line is a sine whose phase follows P through the logic's observation bits, the detector an XSPICE flip-flop,
and the update clock a pulse source. It checks the logic and the loop's measurements before any transistor
runs; its figures are the behavioural loop's, never the IP's.
"""

import argparse
import pathlib
import sys

import numpy

from common import measure
from cuydel import loop_deck

FIXED_DELAY = 1.15e-9   # IBUF, mux, interpolator, driver and spine
FINE_STEP = 2.4e-12     # Td / 32 at typical
RESET_NS = 64.0
HELD_BAND = 25e-12
START_ERROR = 30e-12


def deck(folder, stop_ns, reset_ns, vdd=1.2, fixed=FIXED_DELAY, fine=FINE_STEP, frequency=loop_deck.FREQUENCY):
    period = 1 / frequency
    status = " ".join(f"d_{name}" for name in loop_deck.STATUS)
    weights = " ".join(f"d_{name}" for name in loop_deck.WEIGHTS)
    analog = " ".join(loop_deck.OUTPUTS)
    position = " + ".join(f"{1 << i}*(v(p{i}) > {vdd / 2})" for i in range(9))
    return f"""* Cuydel behavioural loop
.param vdd={vdd}
Vvdd       vdd 0 {{vdd}}
Vvcc       vcc 0 1.8
Bref       ref 0 v = 0.3*tanh(4*sin(6.283185307*{frequency:g}*time))
Bret       ret 0 v = 0.3*tanh(4*sin(6.283185307*{frequency:g}*(time - {fixed:.6g} - {fine:.6g}*({position}))))
Vupd       clk_upd 0 pulse(0 {{vdd}} {8 * period:g} 50p 50p {8 * period - 50e-12:g} {16 * period:g})
Vrst       rst_n 0 pwl(0 0 {reset_ns:g}n 0 {reset_ns + 0.1:g}n {{vdd}})
Aclocks    [ref ret] [d_ref d_ret] to_digital
.model to_digital adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
Asampler   d_ref d_ret null null d_dec null sampler
.model sampler d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0)
Adec       [d_dec] [dec] to_analog
Vready     bias_ready 0 {{vdd}}
Ain        [clk_upd rst_n bias_ready] [d_clk d_rst d_ready] to_logic
.model to_logic adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=20p fall_delay=20p)
Alogic     [d_clk d_rst d_dec d_ready] [{status} {weights}] logic
.model logic d_cosim(simulation="ivlng" sim_args=["./loop.vvp"] delay=100p)
Aout       [{status} {weights}] [{analog}] to_analog
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p)
.tran 5p {stop_ns}n 0 10p
.control
run
wrdata wave.txt v(ref) v(ret) v(clk_upd) v(lock) v(vdd)*0 v(vdd)*0 v(vdd)*0 v(vdd)*0 v(vdd) {' '.join(f'v(p{i})' for i in range(9))} v(div_rst) v(cycle)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/behavioural")
    parser.add_argument("--preset", type=int, help="default: the position about START_ERROR late of lock")
    parser.add_argument("--updates", type=int, default=56)
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / loop_deck.FREQUENCY
    preset = arguments.preset
    if preset is None:
        late = (FIXED_DELAY + FINE_STEP * numpy.arange(480) - START_ERROR) % period
        preset = int(numpy.argmin(numpy.minimum(late, period - late)[200:]) + 200)
    loop_deck.compile_logic(folder, preset=preset)
    stop_ns = RESET_NS + (loop_deck.START_UPDATES + arguments.updates) * 16 * period * 1e9 + 1
    time, columns = loop_deck.simulate(folder, "behavioural", deck(folder, stop_ns, RESET_NS))
    _, returned, errors = loop_deck.edges(time, columns, loop_deck.FREQUENCY)
    updates = measure.crossings(time, columns["clk_upd"], 0.6)
    updates = updates[updates > RESET_NS * 1e-9]
    per_update, at = measure.per_update(updates, returned, errors)
    locked = numpy.interp(at, time, columns["lock"]) > 0.6
    held = measure.held_updates(locked, per_update, HELD_BAND)
    print(f"start_error_ps = {abs(per_update[0]) * 1e12:.3f}")
    print(f"held_updates = {held}")
    print(f"static_phase_error_ps = {numpy.mean(per_update[-max(held, 16):]) * 1e12:.3f}")
    return 0 if held >= 16 else 1


if __name__ == "__main__":
    sys.exit(main())
