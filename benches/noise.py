import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, band_power, cds_weight, load  # noqa: E402

T_CDS = 90e-6           # signal less reset sample
F_SPLIT = 20 / T_CDS    # linear below, for the weight's ripple; its mean, 2, above
F_LOW_CTIA = 10.0
F_LOW_FOLLOWERS = 1e3
F_HIGH = 1e9
HOLD_F = 2e-12
BOLTZMANN = 1.380649e-23

COMMON = """
vdd vdd 0 {vdd}
vbench vbench 0 1.8
iref nref 0 10u
xpref nref nref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout ibias nref vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias ibias 0 vref biasc biasb vdd 0 bias
vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0
"""

CTIA_DECK = """* noise: the CTIA while integrating, at the tracking hold cap
.include {header}
.include {netlist}
.option sparse
{common}
xctia in in vref vc biasc 0 vdd 0 ctia
xrst in vc 0 vdd 0 reset_switch
xbank vc vref 0 vdd 0 0 0 0 0 binr bins 0 vdd 0 sample_bank
xbuf binr bins outr outs outr outs biasb 0 vdd 0 buffer_pair
cline_r outr 0 3p
cline_s outs 0 3p
rdc in vc 10g noisy=0
cdet in vref 0.3p
rdet in vref 1g noisy=0
.control
set num_threads=1
op
let vc_op_mv = 1000 * (v(vc) - v(vref))
print vc_op_mv
noise v(xbank.cs1) vnin lin 4000 {f_low} {f_split}
setplot noise1
wrdata ctia_low.dat onoise_spectrum
noise v(xbank.cs1) vnin dec 40 {f_split} {f_high}
setplot noise3
wrdata ctia_high.dat onoise_spectrum
.endc
.end
"""

FOLLOWER_DECK = """* noise: the two followers, inputs held at VREF through the precharge switches
.include {header}
.include {netlist}
.option sparse
{common}
xbank vref vref 0 0 0 0 0 0 vdd binr bins 0 vdd 0 sample_bank
xbuf binr bins outr outs outr outs biasb 0 vdd 0 buffer_pair
cline_r outr 0 3p
cline_s outs 0 3p
.control
set num_threads=1
op
noise v(outs, outr) vnin dec 40 {f_low} {f_high}
setplot noise1
wrdata followers.dat onoise_spectrum
.endc
.end
"""


def run(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0 or "error" in log.lower().replace("reltol", ""):
        bad = [line for line in log.split("\n") if "error" in line.lower()][:3]
        raise MeasureError(f"ngspice failed on {name}.sp (exit {done.returncode}): {bad}")
    return log


def spectrum(folder, name):
    """(frequencies, densities) of a wrdata file of onoise_spectrum (columns: frequency, density)."""
    path = os.path.join(folder, name)
    try:
        rows = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    try:
        pairs = [(float(a), float(b)) for a, b in rows]
    except ValueError:
        raise MeasureError(f"{path}: a line is not two numbers") from None
    if len(pairs) < 10:
        raise MeasureError(f"{path}: {len(pairs)} points")
    return [f for f, _ in pairs], [d for _, d in pairs]


def op_value(log, name):
    for line in log.split("\n"):
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise MeasureError(f"{name} was not printed")


def top(spectrum_):
    """The spectrum's last frequency, which a logarithmic sweep puts a little short of F_HIGH."""
    if spectrum_[0][-1] < 0.95 * F_HIGH:
        raise MeasureError(f"the spectrum stops at {spectrum_[0][-1]:g} Hz, short of {F_HIGH:g}")
    return spectrum_[0][-1]


def estimate(ctia_low, ctia_high, followers, kelvin):
    """(CTIA, followers, kT/C for reference, total) in V rms from the three spectra."""
    weight = cds_weight(T_CDS)
    ctia = band_power(*ctia_low, F_LOW_CTIA, F_SPLIT, weight) + band_power(*ctia_high, F_SPLIT, top(ctia_high), lambda f: 2.0)
    buf = band_power(*followers, F_LOW_FOLLOWERS, top(followers))
    ktc = 2 * BOLTZMANN * kelvin / HOLD_F
    return math.sqrt(ctia), math.sqrt(buf), math.sqrt(ktc), math.sqrt(ctia + buf)


def read_noise(folder, files, kelvin):
    """(VC at the operating point in mV, estimate()) from the two noise decks run in folder."""
    log = run(folder, "ctia", CTIA_DECK.format(common=COMMON, f_low=F_LOW_CTIA, f_split=F_SPLIT, f_high=F_HIGH, **files))
    vc_op = op_value(log, "vc_op_mv")
    if abs(vc_op) > 50:
        raise MeasureError(f"VC sits {vc_op:.1f} mV from VREF at the operating point (at most 50): the CTIA is not biased as it integrates")
    run(folder, "followers", FOLLOWER_DECK.format(common=COMMON, f_low=F_LOW_FOLLOWERS, f_high=F_HIGH, **files))
    return vc_op, estimate(spectrum(folder, "ctia_low.dat"), spectrum(folder, "ctia_high.dat"), spectrum(folder, "followers.dat"), kelvin)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        files = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError) as error:
        print(f"noise: the run's folder, header, netlist or temperature is not set: {error}", file=sys.stderr)
        return 2
    try:
        vc_op, parts = read_noise(folder, files, kelvin)
    except MeasureError as error:
        print(f"noise: cannot estimate: {error}", file=sys.stderr)
        return 1
    print(f"vc_op_mv = {vc_op:.6g}")
    for name, value in zip(("ctia_uv", "followers_uv", "ktc_uv", "read_noise_uv"), parts):
        print(f"{name} = {1e6 * value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
