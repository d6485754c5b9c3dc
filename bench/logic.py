"""Logic bench: synthesis of alric_ctrl and its self-checking testbench around the real-number model."""

import concurrent.futures
import json
import os
import pathlib
import re
import resource
import subprocess
import time

from simulation import SimulationError

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ["synchroniser", "registers", "lock_detect", "ref_monitor", "band_search", "sequencer", "alric_ctrl"]
TESTBENCH = ROOT / "bench/logic/alric_tb.sv"
RANDOM_SYNCHRONISER = ROOT / "bench/logic/synchroniser_random.sv"
LIBERTY = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
SEED = 1
WORKERS = 2

# case name and the build it runs in; "random" swaps in the randomly resolving synchroniser
CASES = {
    "reset": "plain",
    "registers": "plain",
    "boundary_half": "plain",
    "boundary_one": "plain",
    "boundary_one_half": "plain",
    "race_length": "plain",
    "search_loss": "plain",
    "fb_missing": "plain",
    "status_loss": "plain",
    "lock_offset": "plain",
    "relock_phase": "plain",
    "return_phase": "plain",
    "gate_outage": "plain",
    "monitor_sweep": "random",
    "fast_loop": "random",
    "slow_reference": "plain",
    "reach_high": "plain",
    "reach_low": "plain",
    "extra_edges": "plain",
    "outage_slow_band": "plain",
    "window": "plain",
    "window_loss": "plain",
    "window_recalibration": "plain",
    "code_change": "plain",
    "runts_cold_start": "plain",
    "runts_sparse": "plain",
    "watchdog_relock": "plain",
    "watchdog_loss": "plain",
    "watchdog_fail": "plain",
    "watchdog_recalibration": "plain",
    "watchdog_quiet": "plain",
    "watchdog_reach": "plain",
}
# cases of the search's review findings, run again in each counted race mode
MODE_CASES = ("boundary_half", "boundary_one", "boundary_one_half", "race_length", "search_loss", "fb_missing",
              "gate_outage", "slow_reference", "reach_high", "reach_low", "extra_edges", "outage_slow_band")
CASES.update({f"{name}_{mode}": CASES[name] for mode in ("counted128", "counted256") for name in MODE_CASES})
REACH_CASES = tuple(name for name in CASES if name.startswith("reach_"))

CHECK_LINE = re.compile(r"LOGIC (PASS|FAIL|NOTE) (\w+) (.*)")
FIGURE_LINE = re.compile(r"LOGIC FIGURE (\w+) (\S+)")
CASE_LINE = re.compile(r"LOGIC CASE (\w+) checks=(\d+) failures=(\d+)")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(1fs\)")
ASSERTION_LINE = re.compile(r"(ERROR|WARNING): (\S+:\d+: .*)")
TIME_LINE = re.compile(r"\s+Time: \d+ .*Scope: \S+")


class CaseResult:
    def __init__(self, name):
        self.name = name
        self.checks = None
        self.failures = None
        self.failed = []
        self.figures = {}
        self.assertions = []


def parse(name, text):
    """Result of one case from the simulator's output. Any line it does not know is an error."""
    result = CaseResult(name)
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if match := CASE_LINE.fullmatch(line):
            if match[1] != name:
                raise SimulationError(f"case {name}: result line of case {match[1]}")
            if result.checks is not None:
                raise SimulationError(f"case {name}: two result lines")
            result.checks, result.failures = int(match[2]), int(match[3])
        elif match := FIGURE_LINE.fullmatch(line):
            try:
                result.figures[match[1]] = float(match[2])
            except ValueError:
                raise SimulationError(f"case {name}, line {number}: figure {match[1]} is not a number") from None
        elif match := CHECK_LINE.fullmatch(line):
            if match[2] != name:
                raise SimulationError(f"case {name}, line {number}: check of case {match[2]}")
            if match[1] == "FAIL":
                result.failed.append(match[3])
        elif match := ASSERTION_LINE.fullmatch(line):
            result.assertions.append(match[2])
        elif TIME_LINE.fullmatch(line):
            pass
        elif FINISH_LINE.fullmatch(line):
            pass
        else:
            raise SimulationError(f"case {name}, line {number}: unparsed output '{line}'")
    if result.checks is None:
        raise SimulationError(f"case {name}: no result line")
    if result.failures != len(result.failed):
        raise SimulationError(f"case {name}: {result.failures} failures counted, {len(result.failed)} listed")
    if result.failures > result.checks:
        raise SimulationError(f"case {name}: more failures than checks")

    # every model assertion or warning is one more failed check
    result.checks += len(result.assertions)
    result.failures += len(result.assertions)
    result.failed += [f"model: {text}" for text in result.assertions]
    return result


def synthesise(folder):
    """Yosys for sky130hd: no latch before mapping, nothing left unmapped after. Returns cells and area."""
    if not LIBERTY.is_file():
        raise SimulationError(f"{LIBERTY} is missing")
    sources = " ".join(str(ROOT / "rtl" / f"{name}.sv") for name in RTL)
    generic = folder / "synth_stat.json"
    mapped = folder / "mapped_stat.json"
    script = (f"read_slang {sources}; synth -top alric_ctrl; tee -q -o {generic} stat -json; "
              f"dfflibmap -liberty {LIBERTY}; abc -liberty {LIBERTY}; "
              f"tee -q -o {mapped} stat -json -liberty {LIBERTY}")
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "dumb"))
    log = folder / "yosys.log"
    with log.open("w") as stream:
        done = subprocess.run(["yosys", "-p", script], stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise SimulationError(f"yosys failed (exit {done.returncode}), see {log}")

    generic_cells = module_stat(generic)["num_cells_by_type"]
    latches = [kind for kind in generic_cells if "latch" in kind.lower() or kind.startswith("$_SR")]
    if latches:
        raise SimulationError(f"synthesis inferred latches: {', '.join(latches)}")
    stat = module_stat(mapped)
    unmapped = [kind for kind in stat["num_cells_by_type"] if not kind.startswith("sky130_fd_sc_hd__")]
    if unmapped:
        raise SimulationError(f"cells left unmapped: {', '.join(unmapped)}")
    mapped_latches = [kind for kind in stat["num_cells_by_type"] if re.search(r"__(dl|sdl|lpflow_inputisolatch)", kind)]
    if mapped_latches:
        raise SimulationError(f"mapped netlist holds latches: {', '.join(mapped_latches)}")
    return stat["num_cells"], stat["area"]


def module_stat(path):
    try:
        modules = json.loads(path.read_text())["modules"]
        return modules["\\alric_ctrl"]
    except (OSError, ValueError, KeyError) as error:
        raise SimulationError(f"no statistics for alric_ctrl in {path}: {error}") from None


def compile_testbench(folder, build):
    rtl = [ROOT / "rtl" / f"{name}.sv" for name in RTL]
    if build == "random":
        rtl = [path for path in rtl if path.stem != "synchroniser"] + [RANDOM_SYNCHRONISER]
    model = sorted(path for path in (ROOT / "model").glob("*.sv") if not path.stem.endswith("_tb"))
    if not (ROOT / "model/alric_model.sv").is_file():
        raise SimulationError("model/alric_model.sv is missing")
    image = folder / f"alric_tb_{build}.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", "alric_tb", "-o", str(image),
               *map(str, rtl), *map(str, model), str(TESTBENCH)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"iverilog_{build}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise SimulationError(f"iverilog ({build}) failed: {(done.stdout + done.stderr).strip()[:2000]}")
    return image


def run_case(folder, image, name):
    done = subprocess.run(["vvp", "-n", str(image), f"+case={name}", f"+seed={SEED}"],
                          capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"case {name}: vvp exited with {done.returncode}, see {folder / (name + '.log')}")
    return parse(name, done.stdout + done.stderr)


def run():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic/run")
    folder.mkdir(parents=True, exist_ok=True)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time()

    cells, area = synthesise(folder)
    images = {build: compile_testbench(folder, build) for build in sorted(set(CASES.values()))}

    results = {}
    errors = []
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {pool.submit(run_case, folder, images[build], name): name for name, build in CASES.items()}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                results[name] = future.result()
            except SimulationError as error:
                errors.append(str(error))

    for name in CASES:
        if name not in results:
            print(f"case {name}: no result")
            continue
        result = results[name]
        state = "passed" if result.failures == 0 else f"FAILED {result.failures} of"
        print(f"case {name}: {state} {result.checks} check{'' if result.checks == 1 else 's'}")
        for message in result.failed:
            print(f"  failed: {message}")

    if errors:
        raise SimulationError("; ".join(errors))
    for name in ("reset", *REACH_CASES):
        if name not in results:
            raise SimulationError(f"case {name} gave no result")
    if "unknown_outputs" not in results["reset"].figures:
        raise SimulationError("the reset case printed no unknown_outputs")
    for name in REACH_CASES:
        if "cal_fail" not in results[name].figures:
            raise SimulationError(f"case {name} printed no cal_fail")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {sum(result.failures for result in results.values())}")
    print(f"calibration_fail_flag = {int(all(results[name].figures['cal_fail'] == 1 for name in REACH_CASES))}")
    print(f"unknown_outputs = {int(results['reset'].figures['unknown_outputs'])}")
    print(f"note: alric_ctrl maps to {cells} sky130_fd_sc_hd cells, {area:.0f} um2 at tt, with no latch")
    print(f"note: {len(CASES)} cases of the RTL testbench in Icarus around the real-number model, seed {SEED}, "
          f"{used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime:.0f} s of CPU, "
          f"{time.time() - wall:.0f} s of wall time")
