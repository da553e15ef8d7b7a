"""The trim logic as the trim benches run it, and the figures of a finished search."""

from pathlib import Path

COSIM = Path(__file__).resolve().parent.parent / "build" / "cosim" / "trim_sar_cosim.so"
MID_CODE = 16


class SearchError(ValueError):
    pass


# d_cosim delays its outputs by 1 ns unless told otherwise; the decision enters the flop through its
# setup time, and the code leaves it after clock to Q
LOGIC = """.model sar d_cosim simulation="{cosim}" delay=10p
.model to_logic adc_bridge in_low={low} in_high={high} rise_delay=10p fall_delay=10p
.model setup_time d_buffer rise_delay={{tsetup}} fall_delay={{tsetup}}
.model clock_to_q d_buffer rise_delay={{tclock_q}} fall_delay={{tclock_q}}
.model to_pixel dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
vfclk fclk 0 pulse(0 {vddd} {{tfclk}} {{fclk_edge}} {{fclk_edge}} 2n {{frame}})
vrstn rstn 0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0 10n 0 10.1n {vddd})
vtrim trim 0 pwl(0 0 20n 0 20.1n {vddd})
abridge_in [decision trim rstn fclk] [logic_decision_in logic_trim logic_rstn logic_fclk] to_logic
asetup logic_decision_in logic_decision setup_time
alogic [logic_decision logic_trim logic_rstn logic_fclk] [logic_done logic4 logic3 logic2 logic1 logic0] sar
aclock_q_done logic_done q_done clock_to_q
aclock_q4 logic4 q4 clock_to_q
aclock_q3 logic3 q3 clock_to_q
aclock_q2 logic2 q2 clock_to_q
aclock_q1 logic1 q1 clock_to_q
aclock_q0 logic0 q0 clock_to_q
abridge_out [q_done q4 q3 q2 q1 q0] [sar_done sar4 sar3 sar2 sar1 sar0] to_pixel"""


# the code lines as standard-cell outputs into the shifters; after alterparam hold = 1 and a reset, a
# rerun holds the code that the search set instead
HELD = """.param hold=0 held0=0 held1=0 held2=0 held3=0 held4=0 helddone=0
bcode0 code0_source 0 v = hold > 0.5 ? held0 * {vddd} : v(sar0)
bcode1 code1_source 0 v = hold > 0.5 ? held1 * {vddd} : v(sar1)
bcode2 code2_source 0 v = hold > 0.5 ? held2 * {vddd} : v(sar2)
bcode3 code3_source 0 v = hold > 0.5 ? held3 * {vddd} : v(sar3)
bcode4 code4_source 0 v = hold > 0.5 ? held4 * {vddd} : v(sar4)
bdone done_source 0 v = hold > 0.5 ? helddone * {vddd} : v(sar_done)
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
rdone done_source done 1k"""

# control lines that hold the levels measured as final0 to final4 and finaldone
HOLD = """let bit0 = final0 gt {half}
let bit1 = final1 gt {half}
let bit2 = final2 gt {half}
let bit3 = final3 gt {half}
let bit4 = final4 gt {half}
let bitdone = finaldone gt {half}
alterparam hold = 1
alterparam held0 = $&bit0
alterparam held1 = $&bit1
alterparam held2 = $&bit2
alterparam held3 = $&bit3
alterparam held4 = $&bit4
alterparam helddone = $&bitdone"""

FINAL = ["final0", "final1", "final2", "final3", "final4", "finaldone"]


def held(vddd):
    """The code lines, driven by the trim logic until a rerun holds the code found."""
    return HELD.format(vddd=vddd)


def hold(vddd):
    """The control lines that hold the code found, read against VDDD/2."""
    return HOLD.format(half=vddd / 2)


def final_measures(at):
    """Measures of the code lines and DONE at one time, named as hold() reads them."""
    lines = [f"meas tran final{bit} find v(code{bit}) at={at}" for bit in range(5)]
    lines.append(f"meas tran finaldone find v(done) at={at}")
    return "\n".join(lines)


def logic(vddd):
    """The trim logic and its bridges; the bridges switch at VDDD/2, so the timing is read there."""
    return LOGIC.format(cosim=COSIM, vddd=vddd, low=0.49 * vddd, high=0.51 * vddd)


def code(levels, vddd):
    """The code from the five CODE line voltages, CODE[0] first, read against VDDD/2."""
    if len(levels) != 5:
        raise SearchError(f"{len(levels)} code lines, 5 expected")
    return sum(int(level > vddd / 2) << bit for bit, level in enumerate(levels))


def lsb_volts(signals, codes):
    """The output step of one code from trial frames, taken between the two whose codes lie furthest
    apart. A higher code sinks more and lowers OUT10."""
    pairs = [(a, b) for a in range(len(codes)) for b in range(len(codes)) if codes[b] > codes[a]]
    if not pairs:
        raise SearchError(f"the trial codes {codes} never changed")
    low, high = max(pairs, key=lambda pair: codes[pair[1]] - codes[pair[0]])
    step = (signals[low] - signals[high]) / (codes[high] - codes[low])
    if step <= 0:
        raise SearchError(f"a higher code did not lower the output: codes {codes}, signals {signals}")
    return step
