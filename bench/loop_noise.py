"""Device noise of the pump, loop resistor, detector, divider and output buffer in lock, and the phase-noise budget."""

import concurrent.futures
import importlib.util
import math
import pathlib
import re
import sys

import numpy as np

import oscillator_noise
from decks import (
    PERIOD, PUMP_CODE, RESISTOR_CODE, TARGET, buffer_prelude, buffered_clock, detector_instance, retime_lines,
)
from measure import MeasurementError, crossings, read_wrdata
from simulation import SimulationError, bias_lines, code_bits

ROOT = pathlib.Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23

LOOP_SWEEP = "dec 20 1k 1g"
PUMP_SWEEP = "dec 10 1k 200g"
EDGE_SWEEP = "dec 5 1k 200g"
EDGE_STEP = "2p"
EDGE_MAX_STEP = "20p"
# the held node's capacitance is read from its AC current here
CAPACITANCE_FREQUENCY = 100e6
# one stage hands its edge to the next within this time
STAGE_DELAY = 0.8e-9
# ngspice runs at once; the oscillator's own transient runs beside them in the calling thread
WORKERS = 2

# Edge paths, from the first stage to the edge that the detector compares. A "switching" node
# is driven by its stage, so its edge moves by the noise charge that the stage leaves on it
# during the transition. A "biased" node is an AC-coupled input held by resistors, whose noise
# voltage is there all the time and is read at the crossing. Pairs are differential.
DETECTOR_PATHS = {
    "up": [("switching", "xpfd.xup.n2"), ("switching", "xpfd.upq"), ("switching", "xpfd.upqb"),
           ("switching", "xpfd.xaup.comp"), ("switching", "pfd_up")],
    "dn": [("switching", "xpfd.xdn.n2"), ("switching", "xpfd.dnq"), ("switching", "xpfd.dnqb"),
           ("switching", "xpfd.xadn.comp"), ("switching", "pfd_dn")],
}
DIVIDER_PATH = [
    ("biased", "xdiv4.ck1p", "xdiv4.ck1n"), ("switching", "xdiv4.s1qp", "xdiv4.s1qn"),
    ("biased", "xdiv4.ck2p", "xdiv4.ck2n"), ("switching", "div4p", "div4n"),
    ("biased", "xdiv8.gaten"), ("switching", "xdiv8.ampn"), ("switching", "xdiv8.sqn"),
    ("switching", "xdiv8.ck"), ("switching", "xdiv8.q1"), ("switching", "xdiv8.q2"),
    ("switching", "xdiv8.q3"), ("switching", "xdiv8.q3b"), ("switching", "fb"),
]
BUFFER_PATH = [
    ("biased", "xbuf.ap"), ("switching", "xbuf.bp"), ("biased", "xbuf.bq"), ("switching", "xbuf.cp"),
    ("switching", "xbuf.dp"), ("switching", "out"),
]
# the input coupling of the buffer settles well within this
BUFFER_SETTLE = 4e-9


def budget_module():
    """model/noise.py, loaded by path under its own name, since model/ is not on the benches' path."""
    return _load("noise_budget", ROOT / "model/noise.py")


def _load(name, path):
    if name in sys.modules:
        return sys.modules[name]
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


# ngspice .noise

def noise_run(corner, label, lines, outputs, sweep, currents=()):
    """One deck with a .noise run per output and the DC currents of the named sources.

    Each output is (probe, input source, vector). Returns the frequencies, one PSD per output
    (the square of ngspice's per-root-hertz density) and the currents in order.
    """
    lines = list(lines) + [
        "* .noise needs an input source with an AC value, the input noise is not used with this one",
        "Vnoise_input noise_input 0 DC 0 AC 1",
        ".control", "set wr_singlescale", "set numdgt=12", "op",
    ]
    current_file = corner.folder / f"{label}_dc.txt"
    if currents:
        lines.append(f"echo {' '.join(f'$&i({name})' for name in currents)} > {current_file.name}")
    files = []
    for index, (probe, source, vector) in enumerate(outputs):
        data = corner.folder / f"{label}_{index}.txt"
        lines += [f"noise {probe} {source} {sweep}", f"wrdata {data.name} noise1.{vector}", "destroy all"]
        files.append(data)
    lines.append(".endc")
    for path in files + [current_file]:
        path.unlink(missing_ok=True)
    seconds = corner.simulate(label, lines)

    spectra = []
    frequencies = None
    for data in files:
        f, wave = read_wrdata(data, ["density"])
        if frequencies is not None and (f.size != frequencies.size or np.any(f != frequencies)):
            raise MeasurementError(f"{data}: another frequency grid than the first output's")
        if np.any(wave["density"] < 0):
            raise MeasurementError(f"{data}: negative noise density")
        frequencies = f
        spectra.append(wave["density"] ** 2)
    values = []
    if currents:
        text = current_file.read_text().split() if current_file.exists() else []
        try:
            values = [float(value) for value in text]
        except ValueError:
            values = []
        if len(values) != len(currents) or not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{current_file}: expected {len(currents)} currents, read {text!r}")
    return frequencies, spectra, values, seconds


def pump_noise(corner, lock_voltage):
    """Output current noise (A^2/Hz) of the pump with UP and DN both on, vctrl and vc1 held at the lock voltage."""
    bias, outputs, _ = bias_lines("pump_noise")
    lines = buffer_prelude(corner, "pump noise with UP and DN on at the lock voltage")
    lines += bias
    lines += [
        f"Xpump vdd 0 hi lo hi lo hi lo {code_bits(PUMP_CODE, 6)} {outputs['ib_cp']} vctrl vc1 chargepump",
        f"Vhold vctrl 0 {lock_voltage:.4f}",
        f"Vreplica vc1 0 {lock_voltage:.4f}",
        "Hsense sense 0 Vhold 1",
    ]
    f, (psd,), (net,), seconds = noise_run(corner, "pump_noise", lines,
                                           [("v(sense)", "Vnoise_input", "onoise_spectrum")], PUMP_SWEEP, ["Vhold"])
    return {"f": f, "psd": psd, "net_a": net, "cpu_s": seconds}


def resistor_noise(corner, lock_voltage):
    """Noise voltage (V^2/Hz) in series with the loop resistor at the reset code, from the filter in lock.

    vc1 is held and vctrl is left on C2 and the resistor, so the input-referred noise at the
    holding source is exactly the series noise of the ladder and its switches.
    """
    bias, _, vcal = bias_lines("resistor_noise", used=())
    lines = buffer_prelude(corner, "loop resistor noise at the lock voltage")
    lines += bias
    lines += [
        f"Vhold vc1 0 DC {lock_voltage:.4f} AC 1",
        f"Xfilter vdd 0 vctrl vc1 {vcal} {code_bits(RESISTOR_CODE, 5)} lo loopfilter",
    ]
    f, (psd,), _, seconds = noise_run(corner, "resistor_noise", lines,
                                      [("v(vctrl)", "Vhold", "inoise_spectrum")], LOOP_SWEEP)
    return {"f": f, "psd": psd, "cpu_s": seconds}


# Edge noise

def edge_transient(corner, label, lines, start, stop):
    """Run a transient and return its time and every node voltage written from `start` on."""
    data = corner.folder / f"{label}.txt"
    data.unlink(missing_ok=True)
    lines = list(lines) + [
        f".tran {EDGE_STEP} {stop:.6e} {start:.6e} {EDGE_MAX_STEP}",
        ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "run",
        f"wrdata {data.name} all", ".endc",
    ]
    seconds = corner.simulate(label, lines)
    text = data.read_text().splitlines()
    if len(text) < 3:
        raise MeasurementError(f"{data}: no transient data")
    names = text[0].split()
    rows = np.array([[float(value) for value in line.split()] for line in text[1:] if line.strip()])
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasurementError(f"{data}: {len(names)} names over rows of another width")
    t = rows[:, 0]
    nodes = {name: rows[:, index] for index, name in enumerate(names)
             if index > 0 and "#" not in name and name != "time"}
    return t, nodes, seconds


def node_wave(nodes, spec):
    """Voltage of a path element: the node, or the difference of a pair."""
    for name in spec[1:]:
        if name not in nodes:
            raise MeasurementError(f"the transient has no node {name}")
    wave = nodes[spec[1]]
    return wave - nodes[spec[2]] if len(spec) == 3 else wave


def walk_back(t, nodes, path, last_time, vdd):
    """Crossing time, slope and half swing of every element of a path, walked back from the last edge.

    Each element's crossing is its last one before its successor's, within STAGE_DELAY.
    Switching nodes cross mid-rail, pairs cross zero and biased nodes cross their mean.
    """
    found = []
    after = last_time
    for spec in reversed(path):
        wave = node_wave(nodes, spec)
        if spec[0] == "biased":
            level = float(np.mean(wave))
        else:
            level = 0.0 if len(spec) == 3 else vdd / 2
        if spec is path[-1]:
            times = np.array([last_time])
        else:
            times = np.concatenate([crossings(t, wave, level, edge) for edge in ("rise", "fall")])
            times = times[(times < after) & (times > after - STAGE_DELAY)]
        if times.size == 0:
            raise MeasurementError(f"{'-'.join(spec[1:])} does not cross {level:.3f} V within "
                                   f"{STAGE_DELAY * 1e9:.1f} ns before {after * 1e9:.3f} ns")
        when = float(np.max(times))
        index = int(np.searchsorted(t, when))
        if index < 1 or index >= t.size:
            raise MeasurementError(f"{'-'.join(spec[1:])} crosses at the end of the record")
        slope = float((wave[index] - wave[index - 1]) / (t[index] - t[index - 1]))
        found.append({"spec": spec, "time": when, "slope": slope, "half_swing": float(np.ptp(wave)) / 2,
                      "level": level})
        after = when
    return list(reversed(found))


def first_rise(t, wave, level, name, after=0.0):
    rises = crossings(t, wave, level, "rise")
    rises = rises[rises > after]
    if rises.size == 0:
        raise MeasurementError(f"{name} does not rise in the record")
    return float(rises[0])


def instance_ports(line):
    """Name, nodes and subcircuit of a plain instance line, or name and nodes of a capacitor."""
    fields = line.split()
    if len(fields) == 4 and fields[0].upper().startswith("C"):
        return fields[0], fields[1:3], None
    if not fields or not fields[0].upper().startswith("X") or any("=" in field for field in fields):
        raise MeasurementError(f"not a plain instance line: {line!r}")
    return fields[0], fields[1:-1], fields[-1]


def held_deck(corner, title, instances, t, nodes, found):
    """The instances once, with every node held at its value at each crossing in turn and a .noise run there.

    The instances are the blocks and their loads. A held node's source current is sensed by a
    unit CCVS, so a switching element's output is the short-circuit noise current of the
    devices on its node, and an AC run gives the node's capacitance to everything around it.
    The nodes of biased elements are left free, and their noise voltage is read.
    """
    inside = tuple(instance_ports(line)[0].lower() + "." for line in instances if line[:1] in "Xx")
    ports = {port for line in instances for port in instance_ports(line)[1] if port != "0"}
    free = {node for element in found if element["spec"][0] == "biased" for node in element["spec"][1:]}
    lines = buffer_prelude(corner, title)
    sourced = {field.lower() for line in lines if line[:1] in "Vv" for field in line.split()[1:3]}
    held = sorted(node for node in nodes
                  if (node.startswith(inside) or node in ports) and node not in free and node not in sourced)
    for element in found:
        for node in element["spec"][1:]:
            if node not in held and node not in free and node not in sourced:
                raise MeasurementError(f"{node} is not a node of {', '.join(inside)}")
    number = {node: index for index, node in enumerate(held)}
    lines += list(instances)
    first = found[0]["time"]
    for node, index in number.items():
        lines += [f"Vheld_{index} {node} 0 {np.interp(first, t, nodes[node]):.6f}",
                  f"Hheld_{index} sense_{index} 0 Vheld_{index} 1"]
    lines += [
        "* .noise needs an input source with an AC value, the input noise is not used with this one",
        "Vnoise_input noise_input 0 DC 0 AC 1",
        ".control", "set wr_singlescale", "set numdgt=12",
    ]
    files = []
    for position, element in enumerate(found):
        spec = element["spec"]
        for node, index in number.items():
            lines.append(f"alter Vheld_{index} dc = {np.interp(element['time'], t, nodes[node]):.6f}")
        if spec[0] == "biased":
            probe = f"v({','.join(spec[1:])})"
            current = None
        else:
            probe = f"v({','.join(f'sense_{number[node]}' for node in spec[1:])})"
            current = corner.folder / f"{title}_{position}_capacitance.txt"
            sources = [f"Vheld_{number[node]}" for node in spec[1:]]
            share = 1.0 / len(sources)
            lines += [f"alter {source} acmag = {share:g}" for source in sources]
            if len(sources) == 2:
                lines.append(f"alter {sources[1]} acphase = 180")
            lines += [f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
                      f"let charge = imag(i({sources[0]}))" + (f" - imag(i({sources[1]}))" if len(sources) == 2 else ""),
                      f"let capacitance = -charge / {2 * math.pi * CAPACITANCE_FREQUENCY:.6e}",
                      f"echo $&capacitance > {current.name}", "destroy all"]
            lines += [f"alter {source} acmag = 0" for source in sources]
            if len(sources) == 2:
                lines.append(f"alter {sources[1]} acphase = 0")
        data = corner.folder / f"{title}_{position}.txt"
        lines += [f"noise {probe} Vnoise_input {EDGE_SWEEP}", f"wrdata {data.name} noise1.onoise_spectrum",
                  "destroy all"]
        files.append((data, current))
    lines.append(".endc")
    return lines, files


def edge_noise(corner, label, instances, t, nodes, found):
    """Noise of every element of a path at its crossing, as the arguments of the budget's edge_input."""
    lines, files = held_deck(corner, label, instances, t, nodes, found)
    for path in (path for pair in files for path in pair if path is not None):
        path.unlink(missing_ok=True)
    seconds = corner.simulate(label, lines)
    edges = []
    for element, (data, current) in zip(found, files):
        spec = element["spec"]
        f, wave = read_wrdata(data, ["density"])
        if np.any(wave["density"] < 0):
            raise MeasurementError(f"{data}: negative noise density")
        if spec[0] == "biased":
            gain, window = element["slope"], None
        else:
            text = current.read_text().split() if current.exists() else []
            try:
                capacitance = float(text[0]) if len(text) == 1 else math.nan
            except ValueError:
                capacitance = math.nan
            if not math.isfinite(capacitance) or capacitance <= 0:
                raise MeasurementError(f"{current}: expected the node's capacitance, read {text!r}")
            gain, window = capacitance * element["slope"], element["half_swing"] / abs(element["slope"])
        edges.append({"name": "-".join(spec[1:]), "kind": spec[0], "f": f, "psd": wave["density"] ** 2,
                      "gain": gain, "window": window, "slope": element["slope"]})
    return edges, seconds


def detector_noise(corner, lock_voltage):
    """Edges of up and dn in lock: detector and pump with ref and fb together, vctrl and vc1 held."""
    period = PERIOD
    first = 2e-9
    edges = [(first + k * period, first + (k + 0.5) * period) for k in range(2)]
    compared = first + period
    bias, outputs, _ = bias_lines("edges")
    detector, _ = detector_instance(corner, "pfd", "ref", "fb", "lo", "pfd_")
    lines = buffer_prelude(corner, "detector edges in lock")
    lines += bias
    lines += buffered_clock("ref", "ref", edges, corner.vdd)
    lines += buffered_clock("fb", "fb", edges, corner.vdd)
    pump = (f"Xpump vdd 0 pfd_up pfd_upb pfd_dn pfd_dnb hi pfd_hold {code_bits(PUMP_CODE, 6)} "
            f"{outputs['ib_cp']} vctrl vc1 chargepump")
    lines += [
        detector,
        pump,
        f"Vhold vctrl 0 {lock_voltage:.4f}",
        f"Vreplica vc1 0 {lock_voltage:.4f}",
    ]
    t, nodes, seconds = edge_transient(corner, "detector_edges", lines, compared - 0.5e-9, compared + 1.0e-9)
    found = {}
    for name, path in DETECTOR_PATHS.items():
        last = first_rise(t, node_wave(nodes, path[-1]), corner.vdd / 2, path[-1][1])
        found[name] = walk_back(t, nodes, path, last, corner.vdd)
    edges, used = edge_noise(corner, "detector_noise", [detector, pump], t, nodes, found["up"] + found["dn"])
    return {"edges": edges, "up": edges[:len(found["up"])], "dn": edges[len(found["up"]):], "cpu_s": seconds + used}


def tank_sources(amplitude, common):
    """Antiphase sines at the oscillator's own swing on inp and inn, through 50 ohm."""
    return [
        "* tank-like drive at the oscillator's own swing, through 50 ohm",
        f"Vinp inp_source 0 SIN({common:.4f} {amplitude:.4f} {TARGET} 0 0 0)",
        f"Vinn inn_source 0 SIN({common:.4f} {amplitude:.4f} {TARGET} 0 0 180)",
        "Rinp inp_source inp 50",
        "Rinn inn_source inn 50",
    ]


def divider_noise(corner, amplitude, common):
    """Edges from the tank to fb at the first fb edge after a release, driven as in the model bench.

    The divider is released through the top's retime flop, whose first reference edge resets it.
    """
    bias, outputs, _ = bias_lines("divider", used=("ib_div",))
    release = 3e-9 + PERIOD
    arrival = release + PERIOD
    instances = [f"Xdiv4 vdd 0 inp inn {outputs['ib_div']} div4p div4n cml_div4",
                 "Xdiv8 vdd 0 div4p div4n div_release_n fb tspc_div8",
                 "Xfb_load fb 0 0 vbench vbench fb_next sky130_fd_sc_hd__buf_2"]
    lines = buffer_prelude(corner, "divider edges")
    lines += bias
    lines += [
        *tank_sources(amplitude, common),
        *instances,
        *buffered_clock("ref", "ref", [(release - PERIOD, release - PERIOD / 2), (release, release + PERIOD / 2)],
                        corner.vdd),
        f"Vrelease release_source 0 PWL(0 0 {release - PERIOD / 2 - 50e-12:.6e} 0 "
        f"{release - PERIOD / 2 + 50e-12:.6e} {corner.vdd})",
        "Xrelease_buffer release_source 0 0 vbench vbench div_rst_n sky130_fd_sc_hd__buf_2",
        *retime_lines("ref", "div_rst_n", "div_release_n"),
        "Cw_div_release_n div_release_n 0 2f",
    ]
    t, nodes, seconds = edge_transient(corner, "divider_edges", lines, arrival - 2.5e-9, arrival + 2.5e-9)
    last = first_rise(t, nodes["fb"], corner.vdd / 2, "fb")
    found = walk_back(t, nodes, DIVIDER_PATH, last, corner.vdd)
    edges, used = edge_noise(corner, "divider_noise", instances, t, nodes, found)
    return {"edges": edges, "cpu_s": seconds + used}


def buffer_noise(corner, amplitude, common):
    """Edges from the tank to the output's rising edge, the buffer driven as the divider is and loaded by 100 fF."""
    bias, outputs, _ = bias_lines("buffer", used=("ib_buf",))
    instances = [f"Xbuf vdd 0 inp inn {outputs['ib_buf']} out outbuf", "Cload out 0 100f"]
    lines = buffer_prelude(corner, "output buffer edges")
    lines += bias
    lines += [
        *tank_sources(amplitude, common),
        *instances,
    ]
    t, nodes, seconds = edge_transient(corner, "buffer_edges", lines, BUFFER_SETTLE, BUFFER_SETTLE + 1.5e-9)
    last = first_rise(t, nodes["out"], corner.vdd / 2, "out", after=BUFFER_SETTLE + 0.6e-9)
    found = walk_back(t, nodes, BUFFER_PATH, last, corner.vdd)
    edges, used = edge_noise(corner, "buffer_noise", instances, t, nodes, found)
    return {"edges": edges, "cpu_s": seconds + used}


# Measurement and budget

def tank_drive(corner, band):
    """Single-ended amplitude and common mode of the tank from the model bench's kicked run in this band."""
    data = corner.folder / f"tune_b{band}_kick.txt"
    t, wave = read_wrdata(data, ["lp", "ln", "vctrl"])
    late = t > 7e-9
    if np.count_nonzero(late) < 10:
        raise MeasurementError(f"{data}: too little of the run after 7 ns")
    return float(np.ptp(wave["lp"][late])) / 2, float(np.mean(wave["lp"][late]))


def measure(corner, band, lock_voltage):
    """Every noise run of the budget at this corner: pump, resistor, detector, divider, buffer and oscillator.

    Runs from a thread of its own, with at most three ngspice at once.
    """
    amplitude, common = tank_drive(corner, band)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        runs = {
            "pump": pool.submit(pump_noise, corner, lock_voltage),
            "resistor": pool.submit(resistor_noise, corner, lock_voltage),
            "detector": pool.submit(detector_noise, corner, lock_voltage),
            "divider": pool.submit(divider_noise, corner, amplitude, common),
            "buffer": pool.submit(buffer_noise, corner, amplitude, common),
        }
        free = oscillator_noise.oscillator(corner, band, lock_voltage, pool=pool)
        measured = {name: run.result() for name, run in runs.items()}
    measured["oscillator"] = free
    return measured


def inputs(f, measured, icp, on_time, period):
    """Input-referred PSD of every source on the grid f, for model/noise.py's budget."""
    budget = budget_module()
    reference = 1 / period
    found = {
        "oscillator": budget.resample(f, measured["oscillator"]["offset_hz"], measured["oscillator"]["s_phi_rad2_hz"],
                                      "oscillator phase noise"),
        "reference": budget.reference_input(f),
        "pump": budget.pump_input(f, measured["pump"]["f"], measured["pump"]["psd"], icp, on_time, period),
        "resistor": budget.resample(f, measured["resistor"]["f"], measured["resistor"]["psd"], "resistor noise"),
    }
    for block in ("detector", "divider"):
        found[block] = sum(budget.edge_input(f, edge["f"], edge["psd"], edge["gain"], reference, edge["window"])
                           for edge in measured[block]["edges"])
    found["buffer"] = sum(budget.edge_input(f, edge["f"], edge["psd"], edge["gain"], TARGET, edge["window"])
                          for edge in measured["buffer"]["edges"])
    return found


def edge_rms(edges):
    budget = budget_module()
    return math.sqrt(sum(budget.edge_rms(edge["f"], edge["psd"], edge["gain"], edge["window"]) ** 2 for edge in edges))


def figure_of_merit(jitter_s, power_mw):
    """Jitter figure of merit in dB, 10 log10(sigma^2 P / 1 mW), from the rms jitter in s and the power in mW."""
    for name, value in (("jitter", jitter_s), ("power", power_mw)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"the figure of merit needs a positive {name}, got {value!r}")
    return 10 * math.log10(jitter_s ** 2 * power_mw)


def snake(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def report(corner, measured, loops, parameters, power_mw):
    """Budget at both ends of the pull range, the worse one printed and written to phase_noise.csv."""
    budget = budget_module()
    icp = (parameters["pump_up_a"] + parameters["pump_dn_a"]) / 2
    f = budget.grid()
    found = inputs(f, measured, icp, parameters["reset_pulse_s"], PERIOD)
    budgets = {name: budget.budget(loop, f, found) for name, loop in loops.items()}
    end, chosen = budget.worst(budgets)
    budget.write_table(corner.folder / "phase_noise.csv", f, chosen["spectra"])

    kelvin = corner.temperature + 273.15
    at = {name: float(budget.resample([1e6], measured[name]["f"], measured[name]["psd"])[0])
          for name in ("pump", "resistor")}
    figures = chosen["jitter"]
    print(f"jitter_ps = {figures['total'] * 1e12:.4f}")
    for name in budget.SOURCES:
        print(f"jitter_{name}_ps = {figures[name] * 1e12:.4f}")
    print(f"jitter_fom_db = {figure_of_merit(figures['total'], power_mw):.2f}")
    oscillator = measured["oscillator"]
    print(f"vco_noise_1mhz_dbchz = {oscillator['l_1mhz_dbc']:.2f}")
    print(f"vco_noise_sum_1mhz_dbchz = {oscillator['l_1mhz_sum_dbc']:.2f}")
    for row in oscillator["sources"]:
        print(f"vco_source_{snake(row['source'])}_pct = {row['share_pct']:.4f}")
    for key in ("white_rad2_hz", "flicker_rad2_hz2"):
        print(f"oscillator_{key} = {measured['oscillator'][key]:.6g}")
    extra = {
        **{f"jitter_{name}_end_ps": value["jitter"]["total"] * 1e12 for name, value in budgets.items()},
        "jitter_kvco_mhz_per_v": chosen["loop"].kvco / 1e6,
        "pump_noise_on_pa_rthz": math.sqrt(at["pump"]) * 1e12,
        "resistor_noise_kohm": at["resistor"] / (4 * BOLTZMANN * kelvin) / 1e3,
        "detector_up_edge_fs": edge_rms(measured["detector"]["up"]) * 1e15,
        "detector_dn_edge_fs": edge_rms(measured["detector"]["dn"]) * 1e15,
        "divider_edge_fs": edge_rms(measured["divider"]["edges"]) * 1e15,
        "buffer_edge_fs": edge_rms(measured["buffer"]["edges"]) * 1e15,
        "oscillator_noise_cpu_s": measured["oscillator"]["cpu_s"],
        "loop_noise_cpu_s": sum(measured[name]["cpu_s"] for name in ("pump", "resistor", "detector", "divider",
                                                                       "buffer")),
    }
    for name, value in extra.items():
        print(f"{name} = {value:.6g}")
    print(f"note: jitter_ps is an estimate from the model's linear loop and a noise budget built from simulated "
          f"impulse sensitivity and device noise (.noise), not from a transient; it is integrated from 10 kHz to "
          f"40 MHz with the loop at the {end} end of the pull range (Kvco {chosen['loop'].kvco / 1e6:.1f} MHz/V), "
          f"the end that gives the larger total")
    print("note: the pump term is the noise charge of one reset pulse a cycle, from the pump's output noise with "
          "UP and DN on at the lock voltage; detector, divider and buffer terms are edge noise from .noise with "
          "each stage held at its crossing in a transient, over the node's capacitance times its slope (over the "
          "slope alone for AC-coupled inputs), and the buffer's is added to the output unshaped; the reference is "
          "a -150 dBc/Hz floor; resistor_noise_kohm is the series noise at 1 MHz as a 4kTR resistance")
    print("note: vco_noise_1mhz_dbchz and jitter_fom_db are estimates from simulated impulse sensitivity and device "
          "noise (.noise at the tank's bias points), not from a noisy transient; jitter_fom_db is "
          "10 log10(jitter^2 P / 1 mW) with jitter_ps and model.lock_power_mw")
    silent = [row["source"] for row in oscillator["sources"] if row["devices"] == 0]
    print("note: vco_source_*_pct is each source's share of L(1 MHz) summed over its devices, each device taken with "
          "its own correlation between lp and ln and the devices as independent; vco_noise_sum_1mhz_dbchz is that "
          "sum over every device, and oscillator_noise_sources.csv ranks the sources with each one's own L(1 MHz), "
          "the share of it from noise at the offset itself and its largest device"
          + (f"; {', '.join(silent)} have no noisy device in the netlist" if silent else ""))
    print("note: the oscillator term is the simulated free-running density from the impulse sensitivity and the "
          ".noise runs at the tank's bias points; oscillator_white_rad2_hz and oscillator_flicker_rad2_hz2 are the "
          "a2/f^2 + a3/f^3 form that meets it at 1 MHz, printed for information")
    return figures
