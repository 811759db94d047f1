import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, crossings, load, poly_fit, poly_value, reads, value_at  # noqa: E402
import noise  # noqa: E402
from post import LINEARITY_NA, linearity  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FULLSCALE_NA = 1.2          # 0.72 V in 90 us on 0.15 pF
WINDOW = 90e-6              # SHkS falls 90 us after SHkR
RESET_SAMPLE = 3e-6         # SHkR falls 3 us after RST
# read path levels above vref
READPATH_LEVELS = [0.0, 0.005, 0.015, 0.03, 0.1, 0.2, 0.35, 0.5, 0.65, 0.8]
WARMUP_LEVEL = 0.05         # first read on each pair, dropped

BENCH_REFERENCE = """vdd vdd 0 {vdd}
vbench vbench 0 1.8
iref nref 0 10u
xpref nref nref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout ibias nref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""

# ramp run frames
F0 = 10e-6
FRAME = 100e-6
RAMP_NA = [0.0, FULLSCALE_NA, 20.0]

RAMP_DECK = """* model bench, ramp: the CTIA and its neighbours integrating dark, 1.2 nA and 20 nA frames
.include {header}
.include {netlist}
{reference}
xbias ibias 0 vref biasc biasb vdd 0 bias
xctia in in vref vc biasc 0 vdd 0 ctia
xrst in vc rst vdd 0 reset_switch
xecl vc vref rst sh1r sh2r sh1rg sh2rg biasc 0 vdd 0 eclipse
xbank vc vref sh1rg sh1s sh2rg 0 0 0 pre binr bins 0 vdd 0 sample_bank
cwvc vc 0 30f
cwin in 0 10f
xbb biasb biasb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.75 l=1 ad=5.438 as=5.438 pd=38.08 ps=38.08
cdet in vref 0.3p
rdet in vref 1g
ddet vref in dphoto
.model dphoto d(is=1e-15 n=1.2 cjo=0)
iph in vref pwl({iph})
vrst rst_s 0 pwl({rst})
rrst rst_s rst 1k
vsh1r sh1r_s 0 pwl({shr})
rsh1r sh1r_s sh1r 1k
vsh1s sh1s_s 0 pwl({shs})
rsh1s sh1s_s sh1s 1k
vsh2r sh2r 0 0
vpre pre 0 {{vdig}}
.control
set num_threads=1
save v(vc) v(vref)
tran 20n {stop} 0 20n
let dv = v(vc) - v(vref)
{measures}
rusage all
.endc
.end
"""

READPATH_DECK = """* model bench, readpath: bank and followers, levels on VC sampled on each pair and read through ST
.include {header}
.include {netlist}
{reference}
xbias ibias 0 vref biasc biasb vdd 0 bias
xbc biasc biasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbank vc vref sh1r sh1s sh2r sh2s st1 st2 pre binr bins 0 vdd 0 sample_bank
xbuf binr bins outr outs outr outs biasb 0 vdd 0 buffer_pair
cline_r outr 0 3p
cline_s outs 0 3p
elevel vcs vref lvl 0 1
vlvl lvl 0 pwl({level})
rvc vcs vc 1k
{controls}
.control
set num_threads=1
save v(vc) v(vref) v(binr) v(bins) v(outr) v(outs) v(sh1s) v(sh2s) v(st1) v(st2) v(pre)
tran 10n {stop} 0 10n
set wr_singlescale
set wr_vecnames
wrdata readpath.dat v(vc) v(vref) v(binr) v(bins) v(outr) v(outs) v(sh1s) v(sh2s) v(st1) v(st2) v(pre)
rusage all
.endc
.end
"""

EDGE = 0.2e-9


def pwl(points):
    """A PWL list 't v t v ...' from (time, value) pairs, each step given a 0.2 ns edge."""
    words = []
    last = None
    for time, value in points:
        if last is not None and value != last[1]:
            words += [f"{time - EDGE:.12g}", f"{last[1]}"]
        words += [f"{time:.12g}", f"{value}"]
        last = (time, value)
    return " ".join(words)


def pulses(vdig, spans, stop):
    """A control at vdig high over each (start, end) span, low elsewhere, up to stop."""
    points = [(0.0, vdig if spans and spans[0][0] <= 0 else 0)]
    for start, end in spans:
        if start > 0:
            points.append((start, vdig))
        points.append((end, 0))
    points.append((stop, 0))
    return pwl(points)


def ramp_deck(files, vdig):
    starts = [F0 + k * FRAME for k in range(len(RAMP_NA))]
    stop = starts[-1] + 96e-6
    iph = [(0.0, 0.0)] + [(s + 0.5e-6, f"{na}n") for s, na in zip(starts, RAMP_NA)] + [(stop, f"{RAMP_NA[-1]}n")]
    # wake-up until frame 0's reset ends
    rst = pulses(vdig, [(0.0, starts[0] + 2e-6)] + [(s, s + 2e-6) for s in starts[1:]], stop)
    shr = pulses(vdig, [(0.0, starts[0] + 5e-6)] + [(s, s + 5e-6) for s in starts[1:]], stop)
    shs = pulses(vdig, [(0.0, starts[0] + 95e-6)] + [(s, s + 95e-6) for s in starts[1:]], stop)
    measures = []
    for k, s in enumerate(starts[:2]):
        measures += [f"meas tran vr{k} find dv at={s + 5e-6 - 20e-9:.12g}",
                     f"meas tran vs{k} find dv at={s + 95e-6 - 20e-9:.12g}"]
    measures += [f"meas tran vref0 find v(vref) at={starts[0] + 5e-6 - 20e-9:.12g}",
                 f"meas tran vcmax max v(vc) from={starts[2]:.12g} to={starts[2] + 95e-6:.12g}"]
    for name in ("vr0", "vs0", "vr1", "vs1", "vref0", "vcmax"):
        measures.append(f'echo "ramp_{name} = $&{name}"')
    return RAMP_DECK.format(reference=BENCH_REFERENCE, iph=pwl(iph), rst=rst, shr=shr, shs=shs,
                            stop=f"{stop:.12g}", measures="\n".join(measures), **files)


def printed(log, name):
    """The number printed as 'name = number' in a log; a missing or garbled line fails."""
    for line in log.split("\n"):
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                value = float(words[2])
            except ValueError:
                break
            if math.isfinite(value):
                return value
            break
    raise MeasureError(f"{name} was not printed as a number")


def ramp_parameters(log):
    """The CTIA's parameters from the ramp run's printed values (volts above VREF, VREF, VC's top)."""
    vr0, vs0, vr1, vs1 = (printed(log, f"ramp_{n}") for n in ("vr0", "vs0", "vr1", "vs1"))
    bright = FULLSCALE_NA * 1e-9
    dark_ramp = vs0 - vr0
    signal = (vs1 - vr1) - dark_ramp
    if signal <= 0:
        raise MeasureError(f"the 1.2 nA frame's ramp ({1e3 * (vs1 - vr1):.1f} mV) is not above the dark one's")
    c_int = bright * WINDOW / signal
    lag = RESET_SAMPLE - c_int * (vr1 - vr0) / bright
    return {"VREF": printed(log, "ramp_vref0"), "V_OFF": vr0, "C_INT": c_int,
            "I_LEAK": c_int * dark_ramp / WINDOW, "T_LAG": lag, "VC_MAX": printed(log, "ramp_vcmax")}


def readpath_deck(files, vdig):
    cycle = 4e-6
    levels = [WARMUP_LEVEL] + READPATH_LEVELS
    count = 2 * len(levels)
    stop = count * cycle + 1e-6
    level = [(0.0, levels[0])] + [(c * cycle, levels[c // 2]) for c in range(count)] + [(stop, levels[-1])]
    spans = {name: [] for name in ("sh1r", "sh1s", "sh2r", "sh2s", "st1", "st2")}
    low_pre = []
    for c in range(count):
        t, pair = c * cycle, 1 + c % 2
        spans[f"sh{pair}r"].append((t + 0.2e-6, t + 1.9e-6))
        spans[f"sh{pair}s"].append((t + 0.2e-6, t + 2.0e-6))
        spans[f"st{pair}"].append((t + 2.55e-6, t + 3.45e-6))
        low_pre.append((t + 2.5e-6, t + 3.5e-6))
    pre_points = [(0.0, vdig)]
    for start, end in low_pre:
        pre_points += [(start, 0), (end, vdig)]
    pre_points.append((stop, vdig))
    lines = []
    for name, span in spans.items():
        lines += [f"v{name} {name}_s 0 pwl({pulses(vdig, span, stop)})", f"r{name} {name}_s {name} 1k"]
    lines += [f"vpre pre_s 0 pwl({pwl(pre_points)})", "rpre pre_s pre 1k"]
    return READPATH_DECK.format(reference=BENCH_REFERENCE, level=pwl(level), controls="\n".join(lines),
                                stop=f"{stop:.12g}", **files)


def fit_gain(levels, inputs):
    """(INJ, G0, G1) of one side: w = (G0 + G1 h) h, h = u + INJ, against w = c0 + c1 u + c2 u^2."""
    c0, c1, c2 = poly_fit(levels, inputs, 2)
    if not 0.5 < c1 < 1.5:
        raise MeasureError(f"the read path's gain {c1:.3f} is not a follower's read gain")
    inj = c0 / c1
    for _ in range(20):  # c1 = G0 + 2 G1 INJ and c0 = G0 INJ + G1 INJ^2, with G1 = c2
        g0 = c1 - 2 * c2 * inj
        inj = c0 / (g0 + c2 * inj)
    return inj, c1 - 2 * c2 * inj, c2


def held_input(u, inj, g0, g1):
    """The model's follower input w for a sample taken at u (model/clear_frame.sv, read gain)."""
    h = u + inj
    return (g0 + g1 * h) * h


def readpath_parameters(data, vdig):
    """Each side's injection, read gain and follower transfer from the readpath run's data."""
    t = column(data, "time")
    vc, vref = column(data, "v(vc)"), column(data, "v(vref)")
    found = {"r": ([], [], [], []), "s": ([], [], [], [])}   # levels, inputs, follower in, follower out
    for pair in (1, 2):
        samples = crossings(t, column(data, f"v(sh{pair}s)"), vdig / 2, "fall")
        ends = crossings(t, column(data, f"v(st{pair})"), vdig / 2, "fall")
        if len(samples) != len(READPATH_LEVELS) + 1 or len(ends) != len(READPATH_LEVELS) + 1:
            raise MeasureError(f"readpath: pair {pair}: {len(samples)} samples and {len(ends)} reads, {len(READPATH_LEVELS) + 1} expected")
        for sample, end in zip(samples[1:], ends[1:]):    # warm-up read dropped
            if not sample < end:
                raise MeasureError("readpath: a read ends before its sample")
            level = value_at(t, vc, sample - 20e-9) - value_at(t, vref, sample - 20e-9)
            at = end - 10e-9
            pre_at = sample + 0.4e-6      # inputs precharged to VREF
            for side in ("r", "s"):
                levels, inputs, fin, fout = found[side]
                base = value_at(t, vref, at)
                w = value_at(t, column(data, f"v(bin{side})"), at) - base
                levels.append(level)
                inputs.append(w)
                fin += [w, value_at(t, column(data, f"v(bin{side})"), pre_at) - value_at(t, vref, pre_at)]
                fout += [value_at(t, column(data, f"v(out{side})"), at) - base,
                         value_at(t, column(data, f"v(out{side})"), pre_at) - value_at(t, vref, pre_at)]
    params, worst = {}, 0.0
    for side in ("r", "s"):
        levels, inputs, fin, fout = found[side]
        inj, g0, g1 = fit_gain(levels, inputs)
        transfer = poly_fit(fin, fout, 3)
        worst = max(worst, max(abs(poly_value(transfer, w) - y) for w, y in zip(fin, fout)),
                    max(abs(held_input(u, inj, g0, g1) - w) for u, w in zip(levels, inputs)))
        tag = side.upper()
        params.update({f"INJ_{tag}": inj, f"G0_{tag}": g0, f"G1_{tag}": g1})
        params.update({f"A{k}_{tag}": c for k, c in enumerate(transfer)})
    return params, worst


def eclipse_deck(files):
    with open(os.path.join(ROOT, "benches", "eclipse_trip.sp")) as handle:
        title, *rest = handle.read().split("\n")
    return "\n".join([title, f".include {files['header']}", f".include {files['netlist']}"] + rest)


def block_runs(folder, files, kelvin, vdig):
    """Every block run at this corner; returns the model's parameters and the read path's fit error."""
    params = ramp_parameters(noise.run(folder, "ramp", ramp_deck(files, vdig)))
    noise.run(folder, "readpath", readpath_deck(files, vdig))
    path_params, fit_error = readpath_parameters(load(os.path.join(folder, "readpath.dat")), vdig)
    params.update(path_params)
    params["V_TRIP"] = 1e-3 * printed(noise.run(folder, "eclipse", eclipse_deck(files)), "trip_mv")
    params["READ_NOISE"] = noise.read_noise(folder, files, kelvin)[1][3]
    return params, fit_error


def model_frames(folder, params, currents_na):
    """The model in Icarus around the sequencer, one frame per photocurrent: [(pair, cds)], in order."""
    with open(os.path.join(folder, "model_params.svh"), "w") as handle:
        handle.write("// written by benches/model.py from this run's block runs\n")
        handle.write(",\n".join(f"    .{name}({value:.9g})" for name, value in sorted(params.items())) + "\n")
    with open(os.path.join(folder, "iph.txt"), "w") as handle:
        handle.write("".join(f"{na}\n" for na in currents_na))
    sources = [os.path.join(ROOT, p) for p in ("rtl/sequencer.sv", "model/clear_frame.sv", "model/frames_tb.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-I", folder, "-s", "frames_tb", "-o", "model.vvp"] + sources,
                           cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {(build.stdout + build.stderr).strip()[:400]}")
    done = subprocess.run(["vvp", "-n", "model.vvp", "+iph=iph.txt"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stdout.lower():
        raise MeasureError(f"the model's run failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return model_reads(done.stdout, len(currents_na))


def model_reads(text, count):
    """[(pair, cds)] from the model bench's 'read K PAIR CDS' lines; exactly count of them, in order."""
    found = []
    for line in text.split("\n"):
        words = line.split()
        if words[:1] != ["read"]:
            continue
        try:
            index, pair, cds = int(words[1]), int(words[2]), float(words[3])
        except (IndexError, ValueError):
            raise MeasureError(f"the model printed a garbled read line: {line!r}") from None
        if index != len(found) + 1 or pair not in (1, 2) or not math.isfinite(cds):
            raise MeasureError(f"the model's read line is out of order or off: {line!r}")
        found.append((pair, cds))
    if len(found) != count:
        raise MeasureError(f"the model read {len(found)} frames, {count} expected")
    return found


def channel_deck(files, folder, root=ROOT):
    """benches/linearity.sp around the channel, with the run's header, netlist and includes."""
    with open(os.path.join(root, "benches", "linearity.sp")) as handle:
        title, *rest = handle.read().split("\n")
    with open(os.path.join(root, "benches", "channel.inc")) as handle:
        channel = handle.read()
    # ngspice lowercases sim_args: the sequencer through a relative link in the run's folder
    vvp = os.path.join(root, "build", "rtl", "sequencer.vvp")
    if not os.path.isfile(vvp):
        raise MeasureError(f"{vvp} is not built (make rtl)")
    link = os.path.join(folder, "sequencer.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(vvp, link)
    channel = channel.replace("$ROOT/build/rtl/sequencer.vvp", "./sequencer.vvp")
    if "$ROOT" in channel:
        raise MeasureError("benches/channel.inc names $ROOT beyond the sequencer")
    body = []
    for line in rest:
        if line.strip().lower() == ".include channel.inc":
            body.append(channel)
        elif line.strip().lower() == ".include ../cells/clear_frame.spice":
            body.append(f".include {os.path.join(root, 'cells', 'clear_frame.spice')}")
        else:
            body.append(line)
    return "\n".join([title, f".include {files['header']}", f".include {files['netlist']}"] + body)


def agreement(model, transistors):
    """The largest difference (V) between the model's readings and the transistors', frame by frame."""
    if len(model) != len(transistors) or not model:
        raise MeasureError(f"{len(model)} model readings against {len(transistors)} on transistors")
    for (pair_m, _), (pair_t, _) in zip(model, transistors):
        if pair_m != pair_t:
            raise MeasureError("the model and the transistors read different pairs")
    return max(abs(m - t) for (_, m), (_, t) in zip(model, transistors))


def dynamic_range_db(read_noise):
    if read_noise <= 0:
        raise MeasureError("the read noise must be positive")
    return 20 * math.log10(0.72 / read_noise)


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("agreement", "fullscale"):
        print("usage: python3 benches/model.py agreement|fullscale", file=sys.stderr)
        return 2
    try:
        folder = os.environ["SIGNOFF_DIR"]
        files = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        vdig = float(os.environ["SIGNOFF_VDIG"])
    except (KeyError, ValueError) as error:
        print(f"model: the run's folder, header, netlist, temperature or vdig is not set: {error}", file=sys.stderr)
        return 2
    try:
        params, fit_error = block_runs(folder, files, kelvin, vdig)
        for name, value in sorted(params.items()):
            print(f"# parameter {name} {value:.6g}")
        print(f"readpath_fit_mv = {1e3 * fit_error:.4g}")
        print(f"cint_ff = {1e15 * params['C_INT']:.5g}")
        if mode == "fullscale":
            dark1, bright, dark3 = (cds for _, cds in model_frames(folder, params, [0.0, FULLSCALE_NA, 0.0]))
            print(f"fullscale_v = {bright - (dark1 + dark3) / 2:.6g}")
            return 0
        model = model_frames(folder, params, LINEARITY_NA)
        noise.run(folder, "linearity", channel_deck(files, folder))
        data = load(os.path.join(folder, "linearity.dat"))
        found = reads(data, vdig)
        if len(found) < len(LINEARITY_NA):
            raise MeasureError(f"the channel read {len(found)} frames, {len(LINEARITY_NA)} needed")
        transistors = [(pair, cds) for _, pair, cds, _, _ in found[: len(LINEARITY_NA)]]
        for na, (_, m), (_, t) in zip(LINEARITY_NA, model, transistors):
            print(f"# {na:.2f} nA: model {m:.6f} V, transistors {t:.6f} V")
        print(f"err_mv = {1e3 * agreement(model, transistors):.4g}")
        print(f"inl_mv = {linearity(data, vdig)['inl_mv']:.6g}")
        print(f"dr_db = {dynamic_range_db(params['READ_NOISE']):.4g}")
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
