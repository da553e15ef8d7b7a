#!/usr/bin/env python3
"""Trim bench: the SAR search through d_cosim, then dark and light frames, then a rerun at 85 C."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FRAME = 50e-9
TRIM_FRAMES = 8
HOT_FRAMES = 2
HOT_CELSIUS = 85
LIGHT = 0.6e-6

# decision, trim, rst_n, fclk in; done, code[4:0] out (vlnggen's vectors run from the top bit)
DECK = """cenmir trim search at {corner}
.include {header}
.include {netlist}
.include {root}/benches/rig.spice

.param hold=0 held0=0 held1=0 held2=0 held3=0 held4=0 helddone=0
.param light={light}

* the trim logic, through d_cosim
.model sar d_cosim simulation="{cosim}"
.model to_logic adc_bridge in_low={low} in_high={high} rise_delay=50p fall_delay=50p
.model to_pixel dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
vfclk fclk 0 pulse(0 {vddd} 49n 100p 100p 2n 50n)
vrstn rstn 0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0 10n 0 10.1n {vddd})
vtrim trim 0 pwl(0 0 20n 0 20.1n {vddd})
abridge_in [decision trim rstn fclk] [logic_decision logic_trim logic_rstn logic_fclk] to_logic
alogic [logic_decision logic_trim logic_rstn logic_fclk] [logic_done logic4 logic3 logic2 logic1 logic0] sar
abridge_out [logic_done logic4 logic3 logic2 logic1 logic0] [sar_done sar4 sar3 sar2 sar1 sar0] to_pixel

* standard-cell outputs drive the shifters; in the hot rerun the code found at 27 C is held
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
rdone done_source done 1k

* uniform light in the last frame of the search run
iph pd 0 pwl(0 0 {light_on} 0 {light_on_edge} {{light}} {light_off} {{light}} {light_off_edge} 0)

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out10) v(outr) v(code0) v(code1) v(code2) v(code3) v(code4) v(done)
tran 50p {stop} 0 0.5n
let signal = v(out10) - v(outr)
meas tran untrimmed find signal at={untrimmed_at}
meas tran trimmed find signal at={trimmed_at}
meas tran lit find signal at={lit_at}
meas tran final0 find v(code0) at={trimmed_at}
meas tran final1 find v(code1) at={trimmed_at}
meas tran final2 find v(code2) at={trimmed_at}
meas tran final3 find v(code3) at={trimmed_at}
meas tran final4 find v(code4) at={trimmed_at}
meas tran finaldone find v(done) at={trimmed_at}
print untrimmed trimmed lit final0 final1 final2 final3 final4 finaldone

* same sample at 85 C, code held, dark frames only
let bit0 = final0 > {half}
let bit1 = final1 > {half}
let bit2 = final2 > {half}
let bit3 = final3 > {half}
let bit4 = final4 > {half}
let bitdone = finaldone > {half}
alterparam hold = 1
alterparam light = 0
alterparam held0 = $&bit0
alterparam held1 = $&bit1
alterparam held2 = $&bit2
alterparam held3 = $&bit3
alterparam held4 = $&bit4
alterparam helddone = $&bitdone
reset
option temp={hot}
save v(out10) v(outr)
tran 50p {hot_stop} 0 0.5n
let signal = v(out10) - v(outr)
meas tran hot find signal at={hot_at}
print hot
.endc
.end
"""

NAMES = ["untrimmed", "trimmed", "lit", "final0", "final1", "final2", "final3", "final4", "finaldone", "hot"]


def simulate(folder, deck_text):
    deck = folder / "trim.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "trim.log").write_text(log)
    problems = [line for line in log.splitlines()
                if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|failed!", line)]
    if done.returncode != 0 or problems:
        raise RuntimeError(f"ngspice failed (exit {done.returncode}): {problems[:3]}; see {folder}/trim.log")
    values = {}
    for name in NAMES:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not found:
            raise RuntimeError(f"{name} was not measured; see {folder}/trim.log")
        values[name] = float(found[-1])
    return values


def figures(values, vddd):
    bits = [values[f"final{k}"] > vddd / 2 for k in range(5)]
    code = sum(bit << k for k, bit in enumerate(bits))
    residual_mv = 1000 * values["trimmed"]
    untrimmed_mv = 1000 * values["untrimmed"]
    hot_mv = 1000 * values["hot"]
    return {
        "residual2_mv2": residual_mv ** 2,
        "residual_mv": residual_mv,
        "untrimmed2_mv2": untrimmed_mv ** 2,
        "untrimmed_mv": untrimmed_mv,
        "response10_v": values["lit"] - values["trimmed"],
        "hot_residual2_mv2": hot_mv ** 2,
        "hot_residual_mv": hot_mv,
        "code": code,
        "at_rail": int(code in (0, 31)),
        "done": int(values["finaldone"] > vddd / 2),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    frames = lambda count, at: f"{(count - 1) * FRAME + at:.4g}"
    light_start = (TRIM_FRAMES - 1) * FRAME + 10e-9
    text = DECK.format(
        corner=os.environ.get("SIGNOFF_CORNER", "tt"), header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=ROOT, cosim=ROOT / "build/cosim/trim_sar_cosim.so", vddd=vddd, low=0.3 * vddd, high=0.7 * vddd, half=vddd / 2,
        light=LIGHT, light_on=f"{light_start:.4g}", light_on_edge=f"{light_start + 1e-9:.4g}",
        light_off=f"{light_start + 30e-9:.4g}", light_off_edge=f"{light_start + 31e-9:.4g}",
        stop=f"{TRIM_FRAMES * FRAME:.4g}", untrimmed_at=frames(2, 48e-9), trimmed_at=frames(TRIM_FRAMES - 1, 48e-9),
        lit_at=frames(TRIM_FRAMES, 48e-9), hot=HOT_CELSIUS, hot_stop=f"{HOT_FRAMES * FRAME:.4g}", hot_at=frames(HOT_FRAMES, 48e-9))
    for name, value in figures(simulate(folder, text), vddd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
