"""Auxiliary code search by two-tone intercept"""

import os
import subprocess
import time as clock
from pathlib import Path

import numpy as np

from . import rawfile, twotone
from .bench import fail, guarded, report, run_folder

LOW, HIGH = 10e6, 11e6
START, LENGTH = 200e-9, 1e-6
AMPLITUDES = (4e-3, 8e-3)
CODES = range(8)
FLOOR_MARGIN_DB = 20.0

SOURCE = """\
* supply and code
VDD vdd 0 {{vdd}}
VA0 aux0 0 {{b0*vdd}}
VA1 aux1 0 {{b1*vdd}}
VA2 aux2 0 {{b2*vdd}}

* clock parked
VCP clk_src_p 0 {{vdd}}
VCN clk_src_n 0 0
RCP clk_src_p clk_p 50
RCN clk_src_n clk_n 50

* two tones per side behind 50 ohm, centre tap on vcm
VP1 rf_src_p mid_p SIN(0 {{tone/2}} {low:.6g})
VP2 mid_p tap SIN(0 {{tone/2}} {high:.6g})
VN1 rf_src_n mid_n SIN(0 {{-tone/2}} {low:.6g})
VN2 mid_n tap SIN(0 {{-tone/2}} {high:.6g})
RSP rf_src_p rf_p 50
RSN rf_src_n rf_n 50
"""

CHANNEL = """\
RTAP tap vcm 1m
XDUT rf_p rf_n vcm clk_p clk_n aux0 aux1 aux2 out_p out_n vdd 0 joids_i
CLP out_p 0 0.5p
CLN out_n 0 0.5p
"""

# A linear network of similar gain and poles shows what the simulator itself adds.
LINEAR = """\
VTAP tap 0 0.25
CIP rf_p 0 1.5p
CIN rf_n 0 1.5p
EGM drive 0 rf_p rf_n -4.2
RG drive out_n 630
CGN out_n 0 1p
EGP drive_p 0 rf_p rf_n 4.2
RGP drive_p out_p 630
CGP out_p 0 1p
"""

TRAN = f"tran 0.1n {START + LENGTH:.6g} 0 0.2n"


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (kit / name).is_file():
            fail(f"{kit / name} is missing")
        lines.append(f"osdi {kit / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_name(code, amplitude):
    return f"tone_c{code}_a{amplitude * 1e3:g}mv.raw"


def channel_deck(root):
    lines = ["JOIDS two-tone code search",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {root / 'circuits' / 'transconductor.sp'}",
             f".include {root / 'circuits' / 'joids_i.sp'}",
             f".param tone={AMPLITUDES[0]:g} b0=0 b1=0 b2=0",
             SOURCE.format(low=LOW, high=HIGH), CHANNEL,
             ".options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8",
             ".control", "set filetype=binary"]
    for code in CODES:
        for amplitude in AMPLITUDES:
            bits = [(code >> bit) & 1 for bit in range(3)]
            lines += [f"alterparam b0={bits[0]}", f"alterparam b1={bits[1]}", f"alterparam b2={bits[2]}",
                      f"alterparam tone={amplitude:g}", "reset", TRAN,
                      f"write {run_name(code, amplitude)} v(out_p) v(out_n)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def floor_deck():
    amplitude = AMPLITUDES[-1]
    return "\n".join(["JOIDS two-tone simulator floor",
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".param tone={amplitude:g} b0=0 b1=0 b2=0",
                      SOURCE.format(low=LOW, high=HIGH), LINEAR,
                      ".options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8",
                      ".control", "set filetype=binary", TRAN,
                      f"write floor.raw v(out_p) v(out_n)", ".endc", ".end"]) + "\n"


def simulate(folder, name, deck):
    (folder / name).write_text(deck)
    print(f"running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (folder / (name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"ngspice exited {result.returncode} on {name}; see {name}.log")
    for line in (result.stdout + result.stderr).splitlines():
        if "error" in line.lower() and "warning" not in line.lower():
            fail(f"ngspice reported '{line.strip()}' on {name}")


def fresh(path, started):
    if not path.is_file():
        fail(f"run {path.name} is missing")
    if path.stat().st_mtime < started:
        fail(f"run {path.name} is stale, older than this search")
    return rawfile.read_one(path)


def tones(plot, amplitude):
    output = plot["v(out_p)"] - plot["v(out_n)"]
    return twotone.measure(plot["time"], output, START, LENGTH, LOW, HIGH, amplitude)


def dbc(run):
    return 20 * np.log10(run.im3 / (0.5 * (abs(run.fundamental_low) + abs(run.fundamental_high))))


def main():
    folder = run_folder()
    root = Path.cwd()
    write_spiceinit(folder)
    for old in list(folder.glob("tone_c*.raw")) + [folder / "floor.raw"]:
        old.unlink(missing_ok=True)
    started = clock.time() - 1

    # simulate every code at every amplitude
    simulate(folder, "twotone_codes.sp", channel_deck(root))
    simulate(folder, "twotone_floor.sp", floor_deck())

    # fit each code
    intercepts, largest = {}, {}
    for code in CODES:
        runs = [tones(fresh(folder / run_name(code, amplitude), started), amplitude) for amplitude in AMPLITUDES]
        intercepts[code] = twotone.fit(runs)
        largest[code] = runs[-1]
        result = intercepts[code]
        state = "ok" if result.slope_ok else "refused"
        print(f"code {code}: gain {result.a1:.3f}, a3 {result.a3:.4g}, slope {result.slope:.2f} ({state}), "
              f"OIP3 {result.oip3_dbv:.2f} dBV", flush=True)
        report(f"oip3_c{code}_dbv", result.oip3_dbv)
        report(f"slope_c{code}", result.slope)

    # pick the code and compare with the pair off
    if not intercepts[0].slope_ok:
        fail(f"code 0 has a third-order slope of {intercepts[0].slope:.2f} dB/dB")
    best = twotone.best_code(intercepts)
    report("best_code", best)
    report("oip3_off_dbv", intercepts[0].oip3_dbv)
    report("oip3_dbv", intercepts[best].oip3_dbv)
    report("oip3_gain_db", intercepts[best].oip3_dbv - intercepts[0].oip3_dbv)

    # show the simulator floor under the best code
    floor = tones(fresh(folder / "floor.raw", started), AMPLITUDES[-1])
    margin = dbc(largest[best]) - dbc(floor)
    report("im3_best_dbc", dbc(largest[best]))
    report("floor_dbc", dbc(floor))
    report("floor_margin_db", margin)
    if margin < FLOOR_MARGIN_DB:
        fail(f"simulator floor is only {margin:.1f} dB under the best code's product")


if __name__ == "__main__":
    guarded(main)
