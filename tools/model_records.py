#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nentap_measure import model_fit as fit  # noqa: E402
from nentap_measure.model_records import RecordError, endpoint_linearity, settling_time  # noqa: E402
from nentap_measure.ngspice import SimulationError, run_batch  # noqa: E402
from nentap_measure.thd import read_wrdata, thd_dbc  # noqa: E402

PARAMETERS = ROOT / "build" / "records" / "model" / "spec" / "model" / "tt" / "parameters.json"
RECORDS = ROOT / "build" / "records"
MODEL = ROOT / "model" / "nentap_buffer.va"
FIXTURE = ROOT / "benches" / "fixture.inc"

GAIN = 2.0
LINEARITY_POINTS = 1000
INPUT_RANGE = (0.15, 1.35)
THD_FREQUENCIES = (1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3)
THD_VDD = 3.0
THD_PERIODS = 4
THD_STEPS_PER_PERIOD = 4000
SETTLING_LOADS_PF = (10, 22, 50, 100, 220)

NGSPICE_FAILURES = re.compile(r"error|fatal|failed|abort|interrupted|singular|too small|no such|"
                              r"not found|unable to|undefined|transient op", re.IGNORECASE)


def failures(log):
    return [line for line in log.splitlines()
            if NGSPICE_FAILURES.search(line) and not line.startswith(("Warning:", "Note:"))]


def write_csv(name, columns, rows, failed):
    with open(RECORDS / f"{name}.csv", "w") as file:
        file.write(",".join(columns) + "\n")
        for row in rows:
            file.write(",".join(f"{value:.6g}" for value in row) + "\n")
        for point in failed:
            file.write(",".join([point] + ["failed"] * (len(columns) - 1)) + "\n")


def model_deck(title, corner, parameters, osdi, body, control, vdd=None, node0=0.75):
    instance = fit.instance_line("nbuffer", parameters)
    return "\n".join([
        title,
        f".param vdd={corner['vdd'] if vdd is None else vdd:g} vddd={corner['vddd']:g}",
        f".param sel=0 force=0 sleep=0 node0={node0:g} node1=0.3 node2=0.6 node3=0.9",
        ".param chop=0 phase=1 clk_mhz=10",
        f".temp {corner['temp']:g}",
        # tight tolerances, because the model's distortion lies far under the default noise floor
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear",
        fit.model_fixture(fit.read_fixture(FIXTURE), instance),
        f".model nentap_model {fit.MODULE}",
        body.strip("\n"),
        "",
        *fit.control_block(control, [f"pre_osdi {osdi}"]),
    ])


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    run_batch(path, folder, failures)


def linearity(folder, corner, parameters, osdi):
    low, high = INPUT_RANGE
    step = (high - low) / (LINEARITY_POINTS - 1)
    body = """
rload pad mid 10k
vmid mid 0 {vdd/2}
"""
    control = f"""dc vnode0 {low:g} {high + step / 2:.9g} {step:.9g}
wrdata linearity.txt v(node0) v(pad)"""
    simulate(folder, "linearity", model_deck("nentap model linearity", corner, parameters, osdi,
                                             body, control, node0=low))
    data = fit.read_wrdata(folder / "linearity.txt")
    inputs, pad = data["v(node0)"], data["v(pad)"]
    if len(inputs) != LINEARITY_POINTS:
        raise RecordError(f"the sweep gave {len(inputs)} points, not {LINEARITY_POINTS}")
    result = endpoint_linearity(inputs, pad, GAIN)

    with open(RECORDS / "linearity.csv", "w") as file:
        file.write("input_v,pad_v,deviation_mv\n")
        for point in zip(inputs, pad, result["deviation_v"]):
            file.write(f"{point[0]:.9g},{point[1]:.9g},{point[2] * 1e3:.6g}\n")
    figures = {"points": len(inputs),
               "gain_error_pct": result["gain_error_pct"],
               "max_deviation_mv": result["max_deviation_v"] * 1e3,
               "at_input_v": result["at_input_v"]}
    write_summary("linearity", corner, figures)
    return figures, []


def thd_sweep(folder, corner, parameters, osdi):
    rows, failed = [], []
    for frequency in THD_FREQUENCIES:
        name = f"thd_{frequency / 1e3:g}khz"
        period = 1 / frequency
        step = period / THD_STEPS_PER_PERIOD
        body = f"""
vsine sine 0 sin(0.75 0.6 {frequency:g})
rsine sine node0 5k
rload pad mid 10k
vmid mid 0 {{vdd/2}}
cload pad 0 50p
"""
        control = f"""alter rnode0 r = 1e12
tran {step:.6g} {(THD_PERIODS + 1) * period:.6g} 0 {step:.6g}
wrdata {name}.txt v(pad)"""
        try:
            simulate(folder, name, model_deck(f"nentap model thd {frequency:g} Hz", corner, parameters,
                                              osdi, body, control, vdd=THD_VDD))
            time, pad = read_wrdata(folder / f"{name}.txt")
            result = thd_dbc(time, pad, frequency, THD_PERIODS)
            last = time >= time[-1] - THD_PERIODS * period
            rows.append((frequency, result, pad[last].min(), pad[last].max()))
            print(f"thd at {frequency / 1e3:g} kHz: {result:.2f} dBc, pad {pad[last].min():.3f} "
                  f"to {pad[last].max():.3f} V")
        except (OSError, ValueError, SimulationError) as error:
            failed.append(f"{frequency / 1e3:g} kHz")
            print(f"thd at {frequency / 1e3:g} kHz: failed, {error}")

    write_csv("thd_sweep", ["frequency_hz", "thd_dbc", "pad_min_v", "pad_max_v"], rows, failed)
    figures = {f"thd_{row[0] / 1e3:g}khz_dbc": row[1] for row in rows}
    if rows:
        figures["worst_thd_dbc"] = max(row[1] for row in rows)
    write_summary("thd_sweep", corner, figures, failed, supply=THD_VDD)
    return figures, failed


def settling_load(folder, corner, parameters, osdi):
    rows, failed = [], []
    for load in SETTLING_LOADS_PF:
        name = f"settling_{load}pf"
        body = f"""
vstep step 0 pulse(0.25 1.25 5u 10n 10n 15u 40u)
rstep step node0 5k
cload pad 0 {load}p
"""
        control = f"""alter rnode0 r = 1e12
tran 5n 35u 0 5n
wrdata {name}.txt v(pad)"""
        try:
            simulate(folder, name, model_deck(f"nentap model settling {load} pF", corner, parameters,
                                              osdi, body, control, node0=0.25))
            data = fit.read_wrdata(folder / f"{name}.txt")
            time, pad = data["time"], data["v(pad)"]
            rise = settling_time(time, pad, 5e-6, 19.9e-6)
            fall = settling_time(time, pad, 20.01e-6, 34.9e-6)
            rows.append((load, rise * 1e6, fall * 1e6))
            print(f"settling with {load} pF: rise {rise * 1e6:.3f} us, fall {fall * 1e6:.3f} us")
        except (OSError, ValueError, SimulationError) as error:
            failed.append(f"{load} pF")
            print(f"settling with {load} pF: failed, {error}")

    write_csv("settling_load", ["load_pf", "rise_us", "fall_us"], rows, failed)
    figures = {f"settle_{row[0]}pf_us": max(row[1], row[2]) for row in rows}
    write_summary("settling_load", corner, figures, failed)
    return figures, failed


def write_summary(record, corner, figures, failed=(), supply=None):
    lines = [f"record {record} of the Verilog-A model, made by python3 tools/model_records.py "
             f"{record.replace('_', '-')}",
             f"parameters from the model bench at {corner['corner']} ({corner['process']}, "
             f"{corner['vdd']:g} V, {corner['temp']:g} C)"]
    if supply is not None:
        lines.append(f"simulated with vdd at {supply:g} V")
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines += [f"failed: {point}" for point in failed]
    (RECORDS / f"{record}.txt").write_text("\n".join(lines) + "\n")


RECORDS_BY_NAME = {"linearity": linearity, "thd-sweep": thd_sweep, "settling-load": settling_load}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="tools/model_records.py",
                                     description="Long records of the Verilog-A model")
    parser.add_argument("record", choices=sorted(RECORDS_BY_NAME))
    parser.add_argument("--parameters", type=Path, default=PARAMETERS,
                        help="parameters.json written by the model bench")
    options = parser.parse_args(arguments)

    folder = RECORDS / options.record
    try:
        corner, parameters = fit.read_parameters(options.parameters)
        folder.mkdir(parents=True, exist_ok=True)
        osdi = fit.compile_model(MODEL, folder)
        figures, failed = RECORDS_BY_NAME[options.record](folder, corner, parameters, osdi)
    except (OSError, ValueError, SimulationError) as error:
        print(f"{options.record}: failed, {error}", file=sys.stderr)
        return 1

    print(f"{options.record}: model parameters from {corner['corner']}, {options.parameters}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failed:
        print(f"{options.record}: failed at {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
