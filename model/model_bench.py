"""Model parameters from block runs at one corner, the model's codes against the transistors', and its ENOB.

Runs as signoff's model bench, in $SIGNOFF_DIR, with the corner's models in $SIGNOFF_HEADER and the
blocks in $SIGNOFF_NETLIST. Every deck takes its circuit from the project's own bench of that block.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT / "model"))
import adc_figures  # noqa: E402
import enob  # noqa: E402
import linearity  # noqa: E402

INPUTS = (0.05, 0.27, 0.50, 0.73, 0.95)

# trim codes of the threshold runs: the reset code, and 16 unit legs to each side of it
RESET_CODE, HIGH_CODE, LOW_CODE = 64, 96, 32
LEG_UNITS = (0.5, 1, 2, 4, 8, 16, 32)


class BenchError(Exception):
    pass


def unit_legs_on_q(code, quarter=0):
    return sum(weight for bit, weight in enumerate(LEG_UNITS) if code >> bit & 1) + 0.25 * quarter


def trim_step(thresholds):
    """Threshold shift for each unit leg moved from P to Q, positive when legs on Q lower it."""
    span = unit_legs_on_q(HIGH_CODE) - unit_legs_on_q(LOW_CODE)
    return -(thresholds[HIGH_CODE] - thresholds[LOW_CODE]) / span


def bench_text(name):
    """A bench's circuit: its title, cell includes, control section and end taken out, its own includes read in."""
    kept, control = [], False
    for line in (BENCHES / name).read_text().splitlines()[1:]:
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control or word == ".end":
            continue
        elif word == ".include":
            if not words[1].startswith("../cells/"):
                kept.append((BENCHES / words[1]).read_text())
        else:
            kept.append(line)
    return "\n".join(kept)


def bench_control(name):
    """A bench's control section, its own includes read in."""
    text = (BENCHES / name).read_text()
    lines = text[text.index(".control") + len(".control"):text.index(".endc")].splitlines()
    return "\n".join((BENCHES / line.split()[1]).read_text() if line.startswith(".include ") else line
                     for line in lines)


def deck(title, circuit, control):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    # signoff fills in $ROOT only in its own decks, and d_cosim needs the controller's path
    circuit = circuit.replace("$ROOT", str(ROOT))
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {kit}",
                      f".include {ROOT / 'cells/jurel_gauge.spice'}", circuit, ".control", control, ".endc", ".end", ""])


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    output = result.stdout
    if result.returncode != 0 or re.search(r"timestep too small|^error", output, re.I | re.M):
        raise BenchError(f"{name}: ngspice failed, see {log}")
    return output


def values(output, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if not found:
        raise BenchError(f"no {name} in the output")
    try:
        return [float(value) for value in found]
    except ValueError:
        raise BenchError(f"{name} is not a number: {found}") from None


def value(output, name):
    found = values(output, name)
    if len(found) != 1 or not math.isfinite(found[0]):
        raise BenchError(f"{name}: {found}")
    return found[0]


# taps at the operating point, with the multiplexer's leakage
TAPS = """op
let k = 0
while k le 16
  let level = v(t$&k)
  echo "tap$&k = $&level"
  let k = k + 1
end
"""

# capacitance of the hold nodes from their admittance at 10 kHz, the switches open, the
# comparator in reset and the sub-dac's plates on vss
HOLD_LOADS = """
vdda vdda 0 {vdd}
vrefsource vrefin 0 {vref}
rref vrefin vref 200
vclock ck 0 0
vsample sample 0 0
vplates on 0 {vdd}
vbuses buses 0 {vref/2}
vx x 0 dc {vref/2} ac 1
vxr xr 0 dc {vref/2} ac 0
vtrim6 trim6 0 {vdd}
vlow low 0 0
xdac x buses buses buses low low low on low low low on low low low on low low low on
+ low low on vdda 0 sub_dac
xsample vdda 0 vref sample x xr 0 vcm sample_switch
xbias vdda 0 vbp bias_cell
xcomparator vdda 0 x xr ck outp outn vbp trim6 low low low low low low low comparator_core
"""

HOLD_LOADS_CONTROL = """op
let vcm_level = v(vcm)
echo "vcm = $&vcm_level"
ac lin 1 10k 10k
let cx = real(-imag(i(vx))/(2*pi*10k))
echo "cx = $&cx"
alter vx ac = 0
alter vxr ac = 1
ac lin 1 10k 10k
let cxr = real(-imag(i(vxr))/(2*pi*10k))
echo "creplica = $&cxr"
"""

UNITS_CONTROL = """ac lin 1 10k 10k
let k = 0
while k lt 16
  let c = real(-imag(i(vunit$&k))/(2*pi*10k))
  echo "cunit$&k = $&c"
  let k = k + 1
end
"""

COMPARISON = (BENCHES / "comparison.control").read_text()

# threshold of X - XR at a trim code, by bisection, each comparison from the operating point
THRESHOLD = """setplot const
let high = @vdda[dc]
let decided = 0
let unsettled_reads = 0
let core_unsettled = 0
let latch_unsettled = 0
{codes}
echo "unsettled_reads = $&unsettled_reads"
"""

THRESHOLD_CODE = """alter vtrim6 dc = {t6}
alter vtrim5 dc = {t5}
alter vtrim4 dc = {t4}
alter vtrim3 dc = {t3}
alter vtrim2 dc = {t2}
alter vtrim1 dc = {t1}
alter vtrim0 dc = {t0}
alter vtrimq dc = {tq}
let lower = -64m
let upper = 64m
let step = 0
while step lt 13
  let middle = (lower + upper)/2
  alter voffset dc = $&middle
{comparison}
  setplot const
  destroy all
  if decided
    let upper = middle
  else
    let lower = middle
  end
  let step = step + 1
end
let threshold = (lower + upper)/2
echo "threshold_{code} = $&threshold"
"""

# drift of X - XR with the switches open and the comparator idle
DROOP = """tran 1u 600u 0 2u
meas tran start find v(x) at=100u
meas tran start_r find v(xr) at=100u
meas tran end find v(x) at=600u
meas tran end_r find v(xr) at=600u
let droop = ((end - end_r) - (start - start_r))/500u
echo "droop = $&droop"
"""


def threshold_control(codes):
    blocks = []
    for code in codes:
        levels = {f"t{bit}": "$&high" if code >> bit & 1 else "0" for bit in range(7)}
        blocks.append(THRESHOLD_CODE.format(code=code, tq="0", comparison=COMPARISON, **levels))
    return THRESHOLD.format(codes="\n".join(blocks))


def units_circuit(cell=None):
    """Each unit capacitor of the sub-dac, as drawn in its cell, on a source of its own."""
    lines = []
    cell = cell if cell is not None else Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    body = cell[cell.index(".subckt sub_dac"):]
    body = body[:body.index(".ends")]
    units = re.findall(r"^(XC(\d)_\d+|XCT_\d+) X (\S+) cap_cmim (.*)$", body, re.M | re.I)
    if len(units) != 16:
        raise BenchError(f"{len(units)} unit capacitors in sub_dac, 16 expected")
    order = {"8": 0, "4": 1, "2": 2, "1": 3, "": 4}
    units.sort(key=lambda unit: order[unit[1]])
    for index, (_, _, _, sizes) in enumerate(units):
        lines.append(f"vunit{index} plate{index} 0 dc 0 ac 1")
        lines.append(f"xunit{index} 0 plate{index} cap_cmim {sizes}")
    return "\n".join(lines)


def block_parameters(folder, noiseless=False):
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_VREF", "1.0"))
    parameters = {"vref": vref}

    output = simulate(folder, "taps", deck("taps", bench_text("taps.sp"), TAPS))
    for k in range(17):
        parameters[f"tap{k}"] = value(output, f"tap{k}")

    output = simulate(folder, "units", deck("units", units_circuit(), UNITS_CONTROL))
    for k in range(16):
        parameters[f"cunit{k}"] = value(output, f"cunit{k}")

    output = simulate(folder, "hold_loads", deck("hold loads", HOLD_LOADS, HOLD_LOADS_CONTROL))
    parameters["ctop"] = value(output, "cx") - sum(parameters[f"cunit{k}"] for k in range(16))
    parameters["creplica"] = value(output, "creplica")
    parameters["vcm"] = value(output, "vcm")

    offset_circuit = bench_text("offset.sp")
    output = simulate(folder, "thresholds", deck("thresholds", offset_circuit,
                                                 threshold_control((RESET_CODE, HIGH_CODE, LOW_CODE))))
    if value(output, "unsettled_reads") != 0:
        raise BenchError("a threshold run read an unsettled decision")
    thresholds = {code: value(output, f"threshold_{code}") for code in (RESET_CODE, HIGH_CODE, LOW_CODE)}
    parameters["offset"] = thresholds[RESET_CODE]
    parameters["trim_unit"] = trim_step(thresholds)

    idle = re.sub(r"^vclock .*$", "vclock clockdrive 0 0", offset_circuit, flags=re.M)
    output = simulate(folder, "droop", deck("droop", idle, DROOP))
    parameters["droop"] = value(output, "droop")

    # the linearity runs are noiseless, so they skip the noise bench
    if noiseless:
        parameters["noise"] = 0.0
    else:
        output = simulate(folder, "noise", deck("noise", bench_text("noise.sp"), bench_control("noise.sp")))
        parameters["noise"] = 1e-3 * value(output, "vn_rms_mv")

    parameters["temperature"] = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    parameters["seed"] = 1
    return parameters, thresholds, vdd


def write_parameters(path, parameters):
    lines = [f"{name} {value!r}" if isinstance(value, float) else f"{name} {value}" for name, value in parameters.items()]
    path.write_text("# model parameters from block runs, written by model/model_bench.py\n" + "\n".join(lines) + "\n")


def run_model(folder, harness, parameters_file, *arguments):
    program = folder / f"{harness}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl/sar_controller.sv"),
                    str(ROOT / "model/jurel_gauge_model.sv"), str(ROOT / f"model/{harness}.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+params={parameters_file}", *arguments],
                            capture_output=True, text=True)
    (folder / f"{harness}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{harness} failed, see {folder / harness}.log")
    return result.stdout


def model_codes(folder, parameters_file):
    output = run_model(folder, "tb_model_codes", parameters_file,
                       "+vin=" + ",".join(f"{vin:.2f}" for vin in INPUTS), "+noiseless")
    codes = {}
    for vin, code in re.findall(r"^code (\S+) = (\d+)", output, re.M):
        codes[round(float(vin), 3)] = int(code)
    if sorted(codes) != sorted(round(vin, 3) for vin in INPUTS):
        raise BenchError(f"model converted {sorted(codes)}")
    return [codes[round(vin, 3)] for vin in INPUTS]


# The comparison takes the adc bench's run as it stands: its five rising conversions, which
# stop after 147 periods.
ADC_STOP = ".csparam stop={phase + 147*period}"
ADC_CONVERSIONS = "let conversions = 5"


# The adc bench's own run at this corner, when it belongs to the same signoff run: its folder
# is made at the run's start, beside this bench's, and the run is the one this bench would
# make. Waiting for it saves a second whole-ADC run of over an hour.
ADC_DONE = re.compile(r"^total_power_nw\s*=", re.M)
ADC_FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.I | re.M)
SAME_RUN_S = 600
POLL_S = 30
STARTED = time.time()
# within the model bench's 150 minutes, with room for the model runs after it
DEADLINE_S = 140 * 60


def adc_bench_log(folder, corner, started, deadline, clock=time.time, sleep=time.sleep):
    """The finished log of the adc bench's run beside this bench's folder, or None when there is none.

    A deck written more than SAME_RUN_S from this bench's start belongs to another run.
    """
    run = Path(folder).parents[1] / "adc" / corner
    deck, log = run / "run.sp", run / "run.log"
    if not deck.is_file() or abs(deck.stat().st_mtime - started) > SAME_RUN_S:
        return None
    while True:
        text = log.read_text(errors="replace") if log.is_file() else ""
        if ADC_FAILED.search(text):
            raise BenchError(f"the adc bench's run at {corner} failed, see {log}")
        if ADC_DONE.search(text):
            return text
        if clock() > deadline:
            raise BenchError(f"the adc bench's run at {corner} had not ended by this bench's deadline")
        sleep(POLL_S)


def transistor_codes(folder, corner, deadline):
    text = adc_bench_log(folder, corner, STARTED, deadline)
    if text is not None:
        print(f"transistor_source adc bench run at {corner}")
        found = adc_figures.figures(text, len(INPUTS))
        return [int(found[f"code_{index}"]) for index in range(1, len(INPUTS) + 1)], found
    circuit = bench_text("adc.sp")
    control = bench_control("adc.sp")
    if ADC_STOP not in circuit or ADC_CONVERSIONS not in control or len(INPUTS) != 5:
        raise BenchError("the adc bench no longer has the stop and the five conversions that the model bench compares")
    simulate(folder, "adc", deck("whole adc", circuit, control))
    # the log holds stderr as well, where ngspice may note its transient fallback
    found = adc_figures.figures((folder / "adc.log").read_text(errors="replace"), len(INPUTS))
    return [int(found[f"code_{index}"]) for index in range(1, len(INPUTS) + 1)], found


def code_difference(model, transistors):
    """Worst difference of each transistor conversion from the model's code of its input."""
    if len(model) != len(INPUTS) or len(transistors) != len(INPUTS):
        raise BenchError(f"{len(model)} model codes and {len(transistors)} transistor codes")
    return max(abs(a - b) for a, b in zip(model, transistors))


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--parameters-only", action="store_true", help="block runs and parameters, no model runs")
    parser.add_argument("--linearity", action="store_true",
                        help="noiseless block runs, then the model's dnl, inl and offsets before and after trim")
    parser.add_argument("--compare-corners", default="tt", help="corners at which the whole adc is simulated")
    options = parser.parse_args(argv[1:])
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    try:
        parameters, thresholds, _ = block_parameters(folder, noiseless=options.linearity)
        parameters_file = folder / "model.params"
        write_parameters(parameters_file, parameters)
        for name, number in parameters.items():
            print(f"model_parameter {name} {number:.6g}")
        for code, threshold in thresholds.items():
            print(f"model_threshold {code} {threshold:.6g}")
        if options.parameters_only:
            return 0
        if options.linearity:
            for line in linearity.report(run_model(folder, "tb_model_linearity", parameters_file)):
                print(line)
            output = run_model(folder, "tb_model_codes", parameters_file, "+vin=0.5", "+noiseless")
            print(f"offset_before_mv = {-1e3 * parameters['offset']:.4g}")
            print(f"residual_mv = {1e3 * abs(value(output, 'residual_offset_v')):.4g}")
            return 0

        codes = model_codes(folder, parameters_file)
        print("model_codes " + " ".join(map(str, codes)))
        if corner in options.compare_corners.split(","):
            transistors, found = transistor_codes(folder, corner, STARTED + DEADLINE_S)
            print("transistor_codes " + " ".join(map(str, transistors)))
            print(f"code_difference = {code_difference(codes, transistors)}")

        record = run_model(folder, "tb_model_enob", parameters_file)
        frequency, times, samples = enob.parse(record)
        print(f"enob = {enob.enob(times, samples, frequency):.4g}")
    except (BenchError, adc_figures.BadRecord, enob.RecordError, linearity.RecordError, subprocess.CalledProcessError, OSError, KeyError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
