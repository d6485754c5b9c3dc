#!/usr/bin/env python3
"""Phase step of the SV model (step_tb) against the continuous-time linear loop.

usage: linear_check.py [--params FILE] [--tuning FILE] [--vpreset V] [--start-error S] [--cycles N] [--folder DIR]

Prints the largest difference between the two responses, in percent of the step, and exits
non-zero if the simulation fails or the difference exceeds --limit.
"""

import argparse
import pathlib
import subprocess
import sys

import numpy as np

MODEL = pathlib.Path(__file__).resolve().parent
SOURCES = [MODEL / "alric.sv"] + sorted(MODEL.glob("alric_*.sv")) + [MODEL / "step_tb.sv"]
SETTLING_RELEASE = 42.5e-9
PERIOD = 12.5e-9
DIVIDE = 32


def linear_step(t, step, icp, r, c1, c2, kvco):
    """t(fb) - t(ref) after a step of the given size at t = 0, continuous-time linear loop.

    E(s) = step * N*Ct*s*(1 + s*tau) / (N*Ct*tau*s^3 + N*Ct*s^2 + Icp*Kvco*R*C1*s + Icp*Kvco),
    with Z(s) = (1 + s*R*C1) / (s*Ct*(1 + s*tau)), Ct = C1 + C2, tau = R*C1*C2/Ct and Kvco in Hz/V.
    """
    total = c1 + c2
    tau = r * c1 * c2 / total
    numerator = step * DIVIDE * total * np.array([tau, 1.0, 0.0])
    denominator = np.array([DIVIDE * total * tau, DIVIDE * total, icp * kvco * r * c1, icp * kvco])
    poles = np.roots(denominator)
    derivative = np.polyder(denominator)
    residues = np.polyval(numerator, poles) / np.polyval(derivative, poles)
    return np.real(np.exp(np.outer(t, poles)) @ residues)


def run(arguments):
    folder = pathlib.Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "step_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in SOURCES],
                   check=True)
    output = folder / "step.csv"
    command = ["vvp", "-n", str(binary), f"+vpreset={arguments.vpreset}", f"+out={output}",
               f"+start_error_s={arguments.start_error}", f"+cycles={arguments.cycles}"]
    # The closed form below has no varactor lag or start drift, so the model runs without them
    params = folder / "linear_params.txt"
    text = pathlib.Path(arguments.params).read_text() if arguments.params else ""
    params.write_text(text + "\nlag_share 0\nstart_drift_hz 0\nband_drift_hz 0\n")
    command.append(f"+model_params={params}")
    if arguments.tuning:
        command.append(f"+model_tuning={arguments.tuning}")
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0 or "ERROR" in result.stdout:
        sys.stderr.write(result.stderr)
        raise SystemExit("error: step_tb failed")

    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name.strip()] = float(value)
    needed = ["loop_icp_a", "loop_r_ohm", "loop_c1_f", "loop_c2_f", "loop_kvco_hz_per_v", "assertion_errors"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SystemExit(f"error: step_tb printed no {', '.join(missing)}")
    if figures["assertion_errors"] != 0:
        raise SystemExit(f"error: {figures['assertion_errors']:.0f} assertion errors in step_tb")

    data = np.loadtxt(output, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 10:
        raise SystemExit(f"error: {output} has {data.shape[0]} cycles")
    t = data[:, 0] - data[0, 0]
    error = data[:, 1]

    # The settled offset of the model is not part of the linear step
    settled = np.mean(error[-20:])
    step = error[0] - settled
    linear = linear_step(t, step, figures["loop_icp_a"], figures["loop_r_ohm"], figures["loop_c1_f"],
                         figures["loop_c2_f"], figures["loop_kvco_hz_per_v"])
    difference = (error - settled) - linear
    worst = float(np.max(np.abs(difference)) / abs(step) * 100.0)
    zero_model = float(t[np.argmax(error - settled < 0.0)]) if np.any(error - settled < 0.0) else float("nan")
    zero_linear = float(t[np.argmax(linear < 0.0)]) if np.any(linear < 0.0) else float("nan")
    undershoot_model = float(-np.min(error - settled) / step * 100.0)
    undershoot_linear = float(-np.min(linear) / step * 100.0)

    print(f"step_ps = {step * 1e12:.2f}")
    print(f"settled_offset_ps = {settled * 1e12:.3f}")
    print(f"first_zero_model_ns = {zero_model * 1e9:.1f}")
    print(f"first_zero_linear_ns = {zero_linear * 1e9:.1f}")
    print(f"undershoot_model_pct = {undershoot_model:.2f}")
    print(f"undershoot_linear_pct = {undershoot_linear:.2f}")
    print(f"linear_difference_pct = {worst:.2f}")
    with open(folder / "linear_check.csv", "w") as stream:
        stream.write("t_s,model_s,linear_s\n")
        for when, model, expected in zip(t, error - settled, linear):
            stream.write(f"{when:.6e},{model:.6e},{expected:.6e}\n")
    if worst > arguments.limit:
        raise SystemExit(f"error: the model differs from the linear loop by {worst:.2f} % of the step, "
                         f"more than {arguments.limit} %")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", help="model parameter file")
    parser.add_argument("--tuning", help="tuning table file")
    parser.add_argument("--vpreset", type=float, default=0.749, help="lock voltage (V)")
    parser.add_argument("--start-error", type=float, default=0.2e-9, help="start phase error (s)")
    parser.add_argument("--cycles", type=int, default=400)
    parser.add_argument("--limit", type=float, default=5.0, help="largest difference allowed (%% of the step)")
    parser.add_argument("--folder", default="build/model/linear")
    run(parser.parse_args())


if __name__ == "__main__":
    main()
