#!/usr/bin/env python3
import argparse
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402
import lanemeas  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
UI = 40e-12
LEAF_CELLS = ["dcc", "qtrim", "div", "ser16to4", "mux4", "predrv", "drvseg", "taildac", "pad"]

# BENCH SETTINGS
SETTLE_BITS = 40
COMPARED_BITS = 260
RESET_RELEASE = 0.4e-9
SUPPLY_RAMP = 100e-12          # the latches have many operating points, so the run starts from zero
PHASE_EDGE = 25e-12            # 0-100 %, so 15 ps from 20 to 80 %
TAIL_CODE = 25                 # taildac default, near 8 mA
MID_CODE = 32

# FFE setting chosen by the study at typical (doc/notes/ffe-study.md)
FFE = (16, 8, 0)


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def segment_selects(cursor, post, lift):
    """sel1 sel0 per segment: 00 cursor, 01 post-cursor, 10 lift."""
    assert cursor + post + lift == 24
    bits = []
    for segment in range(24):
        if segment < cursor:
            bits += [0, 0]
        elif segment < cursor + post:
            bits += [0, 1]
        else:
            bits += [1, 0]
    return bits


def level(bit):
    return "vdds" if bit else "0"


def clock_sources(vdd):
    period = 160e-12
    lines = []
    for index, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        delay = index * 40e-12 + 20e-12
        width = period / 2 - PHASE_EDGE
        lines.append(f"V{name} {name}_src 0 pulse(0 {vdd} {delay:.4g} {PHASE_EDGE:.4g} "
                     f"{PHASE_EDGE:.4g} {width:.4g} {period:.4g})")
        lines.append(f"R{name} {name}_src {name} 50")
    return lines


def deck(folder, tstop, wirescale=None, standins=()):
    vdd = spice.vdd()
    header = spice.header(folder, wirescale)
    replaced = set(standins) | ({"drvseg", "taildac"} if "driver" in standins else set())
    if replaced and os.environ.get("SIGNOFF_NETLIST"):
        raise spice.SimError("stand-ins are for bring-up outside signoff")
    cells = spice.cells(folder, [c for c in LEAF_CELLS if c not in replaced])
    codes = (code_bits(MID_CODE, 6) + code_bits(MID_CODE, 6) + code_bits(MID_CODE, 6))
    selects = segment_selects(*FFE)
    tail = code_bits(TAIL_CODE, 5)
    slice_pins = (["ck0", "ck90", "ck180", "ck270", "rstn"] + [f"d{k}" for k in range(16)]
                  + ["ckdiv4"] + [level(b) for b in codes + selects + tail]
                  + ["iref_dcci", "iref_dccq", "iref_qti", "iref_qtq", "iref_pdc", "iref_pdp",
                     "iref_tail", "txp", "txn", "vdds", "0"])
    lines = [
        "* Llavo lane",
        f".include {header}",
        f".include {cells}",
    ]
    lines += [f".include {ROOT / 'tests' / 'cases' / 'standins' / (name + '.sp')}" for name in standins]
    if "driver" not in standins:
        lines.append(f".include {ROOT / 'circuits' / 'driver.sp'}")
    lines += [
        f".include {ROOT / 'circuits' / 'txslice.sp'}",
        f".include {ROOT / 'channel' / 'channel.sp'}",
        "",
        "* SUPPLIES",
        f"Vdds vdds 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})",
        f"Vlog vlog 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})",
        "",
        "* CLOCKS AND RESET",
        *clock_sources(vdd),
        f"Vrst rstn_src 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 30e-12:.4g} {vdd})",
        "Rrst rstn_src rstn 1k",
        "",
        "* REFERENCES",
        *[f"I{name} vdds {name} pwl(0 0 {SUPPLY_RAMP:.3g} 25u)" for name in
          ["iref_dcci", "iref_dccq", "iref_qti", "iref_qtq", "iref_pdc", "iref_pdp", "iref_tail"]],
        "",
        "* SLICE",
        "Xslice " + " ".join(slice_pins) + " txslice",
        "",
        "* LOGIC",
        "Xclkroot ckdiv4 clk_logic vlog 0 logic_buf",
        cosim.logic_lines(folder, clock="clk_logic", reset="rstn", data="d", supply="vlog", ground="0"),
        "",
        "* CHANNEL AND RECEIVER",
        "Xchp txp rxp 0 channel",
        "Xchn txn rxn 0 channel",
        "Xpadrp rxp 0 pad",
        "Xpadrn rxn 0 pad",
        "Rtermp rxp ctap 50",
        "Rtermn rxn ctap 50",
        "Cctap ctap 0 10p",
        "",
        ".control",
        f"tran 1p {tstop:.4g} 0 1p uic",
        "let tlast = time[length(time)-1]",
        'echo "last_time = $&tlast"',
        "let rxdiff = v(rxp) - v(rxn)",
        "let isupply = -i(vdds)",
        "wrdata lane.dat rxdiff isupply v(ckdiv4) " + " ".join(f"v(d{k})" for k in range(16))
        + " v(txp) v(txn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--standin", default="", help="comma-separated blocks to replace by stand-ins")
    parser.add_argument("--tstop", type=float, default=None)
    parser.add_argument("--plot", default="")
    parser.add_argument("--run", default="lane", help="run folder name")
    parser.add_argument("--measure-only", action="store_true", help="measure the run folder's last results again")
    args = parser.parse_args()
    standins = tuple(s for s in args.standin.split(",") if s)
    wirescale = os.environ.get("SIGNOFF_WIRESCALE")

    tstop = args.tstop or lane_stop()
    folder = spice.run_dir(args.run)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    if not args.measure_only:
        log = spice.run(folder, "lane.sp", deck(folder, tstop, wirescale, standins), tstop=tstop)
        cosim.check_log(log)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    names = ["rxdiff", "isupply", "ckdiv4"] + [f"d{k}" for k in range(16)] + ["txp", "txn"]
    data = spice.read_wrdata(folder / "lane.dat", names)
    time = data["time"]
    vdd = spice.vdd()
    sent, edges = lanemeas.sent_bits(time, data["ckdiv4"], [data[f"d{k}"] for k in range(16)], vdd / 2)
    first = next((k for k, bit in enumerate(sent) if bit), None)
    if first is None:
        raise lanemeas.MeasureError("the logic sent no 1")
    first -= first % 16
    launch = edges[first // 16]

    # The first SETTLE_BITS bits sent are left out, so the latency search needs no settled
    # start: window UI k meets sent bit k - shift, and shift is the latency plus SETTLE_BITS.
    t_stop = tstop - 2 * UI
    result = lanemeas.lane(time, data["rxdiff"], UI, launch, t_stop, sent[first + SETTLE_BITS:],
                           max_shift=int((t_stop - launch) / UI) - 20)
    t_start = launch + result["shift"] * UI
    energy = lanemeas.energy_per_bit(time, data["isupply"], vdd, t_start, t_stop, UI)

    print(f"errors = {result['errors']}")
    print(f"bits = {result['bits']}")
    print(f"eye_height_mv = {result['eye_height'] * 1e3:.2f}")
    print(f"eye_width_ui = {result['eye_width_ui']:.3f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.4f}")
    print(f"latency_ui = {result['shift'] - SETTLE_BITS}")
    print(f"cpu_s_per_bit = {cpu / (tstop / UI):.3f}")
    if args.plot:
        lanemeas.plot_eye(time, data["rxdiff"], UI, result["centre_time"], t_start, t_stop, args.plot,
                          f"Far-end eye, {spice.corner()} corner, schematic")
    return 0


def lane_stop():
    # clock-path start-up (about 2.7 ns to the first ckdiv4 edge at typical), logic reset,
    # serialiser and channel latency, then the settling and compared bits
    return 9.4e-9 + (SETTLE_BITS + COMPARED_BITS + 4) * UI


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, lanemeas.MeasureError, cosim.CosimError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
