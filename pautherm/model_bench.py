"""The model bench: block runs at one corner, the model's figures from them, and the model against one transistor conversion."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from pautherm import conversion, model, reading
from pautherm.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
CONVERSION_DECK = ROOT / "benches" / "conversion.sp"
MODULATOR = ROOT / "design" / "sd_modulator.sp"
NGSPICE = ["ngspice", "-b"]

SWEEP_TEMPERATURES = np.arange(125.0, -40.0 - 1e-9, -5.0)
CONVERSION_CYCLES = 128
CAPACITORS = {
    "input1": "xin1p",
    "reference1": "xref1p",
    "integrator1": "xint1p",
    "input2": "xin2p",
    "reference2": "xref2p",
    "integrator2": "xint2p",
}
# The kit's cmim_core at cap typ. Its bcs and wcs corners scale the area term by 0.9 and 1.1,
# which the ratios do not see and the 4 pF kT/C sees as 5 % in rms; typ is taken at every corner.
CAP_AREA = 1.5e-15         # F/um2, CJ
CAP_PERIMETER = 40e-18     # F/um, CJSW
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

FIGURE = re.compile(r"^(\w+) = (\S+)$")
FAILURE = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|\bfailed!|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such (vector|variable|plot|command)|is not available or has zero length|cannot alter|undefined parameter|"
    r"unable to (open|find)|is not a valid .* line|too (few|many) parameters|^warning: .*(upper|lower) limit|analysis not run",
    re.IGNORECASE | re.MULTILINE,
)
INCLUDE = re.compile(r"""^\.inc\w*\s+['"]?([^'"\s]+)""", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# DECKS

CORE = """\
rsupply vsource vdd 10

* CORE AND BIAS, LOADED AS IN THE LINEARITY BENCH
xbias vdd 0 vbp vbpc icorr ib1 ib2 ib3 ptat_bias
xcore vdd 0 vbp vbpc icorr outp outn dvbe_core
xload1 ib1 ib1 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SAMPLING CAPACITORS OF THE MODULATOR INPUT
vcm cm 0 0.9
xsamplep outp cm cap_cmim w=12.87u l=12.87u m=16
xsamplen outn cm cap_cmim w=12.87u l=12.87u m=16
"""

VOUT_SWEEP = f"""\
* SUPPLY
vsupply vsource 0 {{vdd}}
{CORE}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
* The linearity bench's tolerance, and its sweep down from 125 C, where the ICORR loop starts reliably.
option reltol=1e-6
dc temp 125 -40 -5
let vout = v(outp,outn)
wrdata vout_sweep.txt vout
rusage all
.endc
.end
"""

CORE_NOISE = f"""\
* SUPPLY, THE NOISE INPUT
vsupply vsource 0 dc {{vdd}} ac 1
{CORE}
.control
set num_threads=1
* ngspice has no noise analysis under KLU, so the run asks for Sparse 1.3.
option sparse
noise v(outp,outn) vsupply dec 20 1 1g
let core_noise_v = noise2.onoise_total
print core_noise_v
rusage all
.endc
.end
"""

AMPLIFIERS = """\
* SUPPLY, BIAS AND COMMON-MODE REFERENCE
* The amplifiers take IB1 and IB2 of ptat_bias, and VCM from the buffer on IB3, as
* in the modulator. ICORR flows into a source at about the core's node voltage.
vsupply vdd 0 dc {vdd} ac 1
xbias vdd 0 vbp vbpc icorr ib1 ib2 ib3 ptat_bias
vicorr icorr 0 0.7
xvcm vdd 0 vcm ib3 vcm_buffer

* PHASES
* Both integrators are held in P2, the charge transfer.
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* FIRST INTEGRATOR IN P2
* The input plates' bottoms are shorted and the reference plates sit on a quiet
* node, so each summing node sees Cin1 + Cref1 to AC ground, as in the transfer.
xin1p ab1 inp1 cap_cmim w=12.87u l=12.87u m=16
xin1n ab1 inn1 cap_cmim w=12.87u l=12.87u m=16
xref1p vcm inp1 cap_cmim w=12.87u l=12.87u
xref1n vcm inn1 cap_cmim w=12.87u l=12.87u
xint1p outp1 inn1 cap_cmim w=12.87u l=12.87u m=4
xint1n outn1 inp1 cap_cmim w=12.87u l=12.87u m=4
cout1p outp1 0 50f   $ chopper switches and wire
cout1n outn1 0 50f   $ chopper switches and wire
xota1 vdd 0 inp1 inn1 outp1 outn1 ib1 vcm p1 p1b p2 p2b integrator_ota mult=2

* SECOND INTEGRATOR IN P2
xin2p vcm inp2 cap_cmim w=12.87u l=12.87u m=2
xin2n vcm inn2 cap_cmim w=12.87u l=12.87u m=2
xref2p vcm inp2 cap_cmim w=12.87u l=12.87u
xref2n vcm inn2 cap_cmim w=12.87u l=12.87u
xint2p outp2 inn2 cap_cmim w=12.87u l=12.87u m=2
xint2n outn2 inp2 cap_cmim w=12.87u l=12.87u m=2
cout2p outp2 0 50f   $ comparator and wire
cout2n outn2 0 50f   $ comparator and wire
xota2 vdd 0 inp2 inn2 outp2 outn2 ib2 vcm p1 p1b p2 p2b integrator_ota mult=1

* DC PATHS
* The summing nodes, the shorted plates and CMC have no DC path of their own. Each
* amplifier is closed at DC by its feedback resistors, so its differential output
* settles at minus its offset. A test source in each feedback path gives the
* closed-loop gain A/(1 + A) as half the difference of the two transfers, because a
* source on one side alone also moves the common mode, which mismatch turns into a
* differential error of the order of 1/A. The resistors make no noise, because they
* stand for charge that the switches hold.
vtest1n outn1 fbn1 dc 0
vtest1p outp1 fbp1 dc 0
rfb1p fbn1 inp1 1e10 noisy=0
rfb1n fbp1 inn1 1e10 noisy=0
rab1 ab1 vcm 1e10 noisy=0
vtest2n outn2 fbn2 dc 0
vtest2p outp2 fbp2 dc 0
rfb2p fbn2 inp2 1e10 noisy=0
rfb2n fbp2 inn2 1e10 noisy=0
bcm1 cmc1 0 v=v(ib1)+0.5*(v(outp1)+v(outn1))-v(vcm)
rcm1 cmc1 xota1.cmc 1g noisy=0
bcm2 cmc2 0 v=v(ib2)+0.5*(v(outp2)+v(outn2))-v(vcm)
rcm2 cmc2 xota2.cmc 1g noisy=0

.control
set num_threads=1

* OFFSETS AND DC GAINS
op
let vod1 = v(outp1)-v(outn1)
let vod2 = v(outp2)-v(outn2)
tf v(outp1,outn1) vtest1n
tf v(outp1,outn1) vtest1p
tf v(outp2,outn2) vtest2n
tf v(outp2,outn2) vtest2p
let loop1 = (tf1.transfer_function-tf2.transfer_function)/2
let loop2 = (tf3.transfer_function-tf4.transfer_function)/2
let gain1 = -loop1/(1+loop1)
let gain2 = -loop2/(1+loop2)
let offset1_v = -op1.vod1*(1+gain1)/gain1
let offset2_v = -op1.vod2*(1+gain2)/gain2
print offset1_v offset2_v gain1 gain2

* FIRST AMPLIFIER'S NOISE AT ITS SUMMING NODES
* ngspice has no noise analysis under KLU, so the run asks for Sparse 1.3.
option sparse
noise v(inp1,inn1) vsupply dec 20 1 1g
let ota1_noise_v = onoise_total
print ota1_noise_v
rusage all
.endc
.end
"""


def deck_text(title, header, netlist, body):
    return f"{title}\n.include {header}\n.include {netlist}\n\n{body}"


# NGSPICE

def failures(text):
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def simulate(deck, text):
    """Write the deck, run it in its folder, and return ngspice's standard output."""
    deck.write_text(text)
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run([*NGSPICE, deck.name], cwd=deck.parent, capture_output=True, text=True, errors="replace")
    except OSError as error:
        raise BenchError(f"{NGSPICE[0]} did not start: {error}") from error
    log.write_text(done.stdout + done.stderr)
    found = failures(done.stdout + "\n" + done.stderr)
    if found:
        raise BenchError(f"ngspice failed in {deck.name}: {'; '.join(found[:3])}; see {log}")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} in {deck.name}; see {log}")
    return done.stdout


def printed(text, names, source):
    """The figures that a deck prints as 'name = number', each exactly once and finite."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in values:
            raise BenchError(f"{source} printed {match[1]} twice")
        try:
            value = float(match[2])
        except ValueError as error:
            raise BenchError(f"{source}: cannot read the line {line.strip()!r}") from error
        if not math.isfinite(value):
            raise BenchError(f"{source}: {match[1]} is {match[2]}")
        values[match[1]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    return values


# BLOCK RUNS

def read_sweep(path):
    """Temperature and VOUT of the DC sweep, in rising temperature."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].split() != ["temp-sweep", "vout"]:
        raise BenchError(f"{path}: the header is not 'temp-sweep vout'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError(f"{len(fields)} fields")
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise BenchError(f"{path}:{number}: cannot read {line.strip()!r} ({error})") from error
    table = np.array(rows).reshape(-1, 2)
    if len(table) != len(SWEEP_TEMPERATURES) or not np.allclose(table[:, 0], SWEEP_TEMPERATURES, atol=1e-6):
        raise BenchError(f"{path}: expected the {len(SWEEP_TEMPERATURES)} temperatures 125 to -40 C in 5 C steps")
    if not np.all(np.isfinite(table[:, 1])):
        raise BenchError(f"{path}: VOUT is not finite")
    return table[::-1, 0].copy(), table[::-1, 1].copy()


def vout_sweep(folder, header, netlist):
    simulate(folder / "vout_sweep.sp", deck_text("model bench, vout against temperature", header, netlist, VOUT_SWEEP))
    return read_sweep(folder / "vout_sweep.txt")


def core_noise(folder, header, netlist):
    text = simulate(folder / "core_noise.sp", deck_text("model bench, noise of the core", header, netlist, CORE_NOISE))
    noise = printed(text, ["core_noise_v"], "core_noise.sp")["core_noise_v"]
    if noise <= 0:
        raise BenchError(f"core_noise.sp: the noise integral is {noise} V")
    return noise


def amplifiers(folder, header, netlist):
    """DC gains, offsets and the first amplifier's sampled noise, each amplifier in its P2 network.

    An offset is the V(INP) - V(INN) at which V(OUTP) = V(OUTN). The noise is the rms
    of V(INP) - V(INN) of the first amplifier, which the transfer leaves on Cin1 + Cref1.
    """
    text = simulate(folder / "amplifiers.sp", deck_text("model bench, integrator amplifiers in their P2 networks", header, netlist, AMPLIFIERS))
    values = printed(text, ["offset1_v", "offset2_v", "gain1", "gain2", "ota1_noise_v"], "amplifiers.sp")
    gains = values["gain1"], values["gain2"]
    if min(gains) <= 1:
        raise BenchError(f"amplifiers.sp: DC gains {gains[0]:.4g} and {gains[1]:.4g} V/V")
    if values["ota1_noise_v"] <= 0:
        raise BenchError(f"amplifiers.sp: the first amplifier's noise integral is {values['ota1_noise_v']} V")
    return gains, (values["offset1_v"], values["offset2_v"]), values["ota1_noise_v"]


# CAPACITORS

def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.lower())
    if not match:
        raise ValueError(f"not a number: {word!r}")
    return float(match[1]) * SCALES.get(match[2] or "", 1.0)


def capacitors(path=MODULATOR):
    """Farads of the modulator's named cap_cmim instances: area and perimeter of each unit, times m."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    text = re.sub(r"\n\+", " ", text)
    instances = {}
    for line in text.splitlines():
        words = re.sub(r"(\s\$|;).*", "", line).split()
        if words and words[0].lower() in CAPACITORS.values():
            instances.setdefault(words[0].lower(), []).append(words)

    values = {}
    for role, name in CAPACITORS.items():
        found = instances.get(name, [])
        if len(found) != 1:
            raise BenchError(f"{path}: {len(found)} instances named {name}, not one")
        words = found[0]
        plain = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if plain[-1:] != ["cap_cmim"] or len(plain) != 3:
            raise BenchError(f"{path}: {name} is not a two-terminal cap_cmim")
        try:
            width, length = (spice_number(parameters[key]) * 1e6 for key in ("w", "l"))
            count = spice_number(parameters.get("m", "1"))
        except (KeyError, ValueError) as error:
            raise BenchError(f"{path}: cannot read w, l and m of {name}: {error}") from error
        if width <= 0 or length <= 0 or count < 1:
            raise BenchError(f"{path}: {name} has w = {width} um, l = {length} um, m = {count}")
        values[role] = count * (CAP_AREA * width * length + CAP_PERIMETER * 2 * (width + length))
    return values


# TRANSISTOR CONVERSION

def expand(path, parents=()):
    """The deck's lines with the project's .include files read in, as signoff reads them."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), Path(path).read_text())
    lines, control = [], False
    for line in text.splitlines():
        first = line.split()[0].lower() if line.split() else ""
        control = first == ".control" or control and first != ".endc"
        if control:
            lines.append(line)
        elif first == ".lib":
            raise BenchError(f"{path}: '{line.strip()}': the models come from $SIGNOFF_HEADER")
        elif match := INCLUDE.match(line.strip()):
            other = (Path(path).parent / match[1]).resolve()
            if not other.is_file():
                raise BenchError(f"{path}: cannot find the included file {match[1]}")
            if other in parents:
                raise BenchError(f"{path}: {match[1]} includes itself")
            lines += expand(other, (*parents, Path(path).resolve()))
        else:
            lines.append(line)
    return lines


def conversion_deck(header, netlist, deck=CONVERSION_DECK):
    """benches/conversion.sp on the cells of $SIGNOFF_NETLIST: its own copies of them are left out."""
    try:
        given = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text())}
        title, *body = expand(deck)
    except OSError as error:
        raise BenchError(f"cannot build the conversion deck: {error}") from error
    kept, depth = [], 0
    for line in body:
        words = line.split()
        first = words[0].lower() if words else ""
        if depth:
            depth += (first == ".subckt") - (first == ".ends")
        elif first == ".subckt" and len(words) > 1 and words[1].lower() in given:
            depth = 1
        else:
            kept.append(line)
    if not any(re.match(r"(?i)\s*\.subckt\s+pautherm\s", line) for line in kept):
        raise BenchError(f"{deck} defines no pautherm through its includes")
    return deck_text(title, header, netlist, "\n".join(kept) + "\n")


def transistor_reading(folder, header, netlist, temperature, vddd):
    simulate(folder / "conversion.sp", conversion_deck(header, netlist))
    try:
        measured = conversion.measure(folder / conversion.TABLE, temperature, vddd)
        measured["decimator_s2"] = conversion.decimator_s2(folder / conversion.DECIMATOR)
    except (conversion.ConversionError, WaveformError, reading.ReadingError) as error:
        raise BenchError(f"conversion: {error}") from error
    if measured["decimator_s2"] != measured["counted_s2"]:
        raise BenchError(f"conversion: the decimator's S2 is {measured['decimator_s2']}, the bitstream's {measured['counted_s2']}")
    return measured


# MAIN

def environment():
    names = ["DIR", "HEADER", "NETLIST", "TEMP", "VDDD"]
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run the bench through signoff")
    setup = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    try:
        setup["temp"], setup["vddd"] = float(setup["temp"]), float(setup["vddd"])
        seed = os.environ.get("SIGNOFF_SEED", "")
        setup["seed"] = int(seed) if seed else None
    except ValueError as error:
        raise BenchError(f"a SIGNOFF_ variable is not a number: {error}") from error
    for name in ("header", "netlist"):
        if not Path(setup[name]).is_file():
            raise BenchError(f"SIGNOFF_{name.upper()} names no file: {setup[name]}")
    setup["dir"] = Path(setup["dir"])
    return setup


def generators(seed):
    """Independent fixed streams for the trimmed and the untrimmed figure."""
    trimmed, untrimmed = np.random.SeedSequence(seed).spawn(2)
    return np.random.default_rng(trimmed), np.random.default_rng(untrimmed)


def run(setup):
    folder, header, netlist = setup["dir"], setup["header"], setup["netlist"]
    temperature_c, vout_v = vout_sweep(folder, header, netlist)
    noise_v = core_noise(folder, header, netlist)
    gains, offsets, ota_noise_v = amplifiers(folder, header, netlist)
    figures = model.BlockFigures(
        temperature_c=temperature_c,
        vout_v=vout_v,
        noise_v_rms=noise_v,
        ota_gain=gains,
        ota_offset_v=offsets,
        capacitors=capacitors(),
        ota_noise_v_rms=ota_noise_v,
        corner_c=setup["temp"],
    )

    trimmed_rng, untrimmed_rng = generators(1 if setup["seed"] is None else setup["seed"])
    results = {
        "trimmed_error_c": model.trimmed_error_c(figures, trimmed_rng),
        "untrimmed_error_27c_c": model.untrimmed_error_27c_c(figures, untrimmed_rng),
    }
    if setup["seed"] is None:
        results["resolution_mk"] = model.resolution_mk(figures)
        measured = transistor_reading(folder, header, netlist, setup["temp"], setup["vddd"])
        model_reading = model.reading_c(figures, setup["temp"], CONVERSION_CYCLES)
        results |= {
            "agreement_c": model_reading - measured["reading_c"],
            "model_reading_c": model_reading,
            "transistor_reading_c": measured["reading_c"],
        }

    results |= {
        "core_noise_uv": noise_v * 1e6,
        "ota1_noise_uv": ota_noise_v * 1e6,
        "ota1_gain_db": 20 * math.log10(gains[0]),
        "ota2_gain_db": 20 * math.log10(gains[1]),
        "ota1_offset_mv": offsets[0] * 1e3,
        "ota2_offset_mv": offsets[1] * 1e3,
        "input_ratio": figures.capacitors["input1"] / figures.capacitors["reference1"],
    }
    for name, value in results.items():
        if not math.isfinite(value):
            raise BenchError(f"the model gives {name} = {value}")
    return results


def main():
    try:
        results = run(environment())
    except (BenchError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"model CPU time: {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
