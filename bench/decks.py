"""Deck lines and stimulus of the ALRIC blocks, built on the corner's prelude."""

import functools
import math
import os
import pathlib
import re
import threading
from typing import NamedTuple

import numpy as np

from measure import MeasurementError
from simulation import STANDARD_CELLS, SimulationError, bias_lines, code_bits

TARGET = 2.56e9
REFERENCE = 80e6
PERIOD = 1 / REFERENCE
RACE_LENGTH = 128
RESOLUTION = TARGET / RACE_LENGTH
CONTROL_MARGIN = 0.4
STEP = 7.8e-12

DIVIDE = 32
PUMP_CODE = 38
RESISTOR_CODE = 16
PUMP_BITS = 6
RESISTOR_BITS = 5
CODE_EDGE = 100e-12
CLOCK_EDGE = 100e-12
CONTROL_CAPACITANCE = 1.3e-12
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1")
PFD_PORTS = ["vdd", "vss", "ref", "fb", "rst", "arm", "up", "upb", "dn", "dnb", "hold", "wide", "late"]

# Loop start: divider and detector released on the reference grid, fb late on its first compared edge
GRID_START = 5e-9
RELEASED = GRID_START + 3 * PERIOD
START_ERROR = 1.2e-9
LOOP_RUN = 5.5e-6
SETTLING_STEP = 100e-12


class CodeSchedule(NamedTuple):
    """Pump and resistor codes of a loop run: `window` for `cycles` reference cycles from the
    detector's release, then `after` from the falling reference edge that ends them."""
    cycles: int
    window: tuple
    after: tuple


STATIC_CODES = CodeSchedule(0, (PUMP_CODE, RESISTOR_CODE), (PUMP_CODE, RESISTOR_CODE))
# Fast acquisition as the logic runs it at reset: codes 63 and 13 from the detector's release,
# back on the falling edge 81 periods later, 80 cycles after the pump's enable, with the
# detector quiet by then.
ACQUISITION = CodeSchedule(81, (63, 13), (PUMP_CODE, RESISTOR_CODE))


def buffer_prelude(corner, title):
    """The shared prelude with only the kit's buffer and flop in place of its whole standard-cell library.

    Parsing that library costs about 2.7 s of CPU in each ngspice run.
    """
    cells = corner.folder / "kit_cells.spice"
    if not cells.exists():
        text = STANDARD_CELLS.read_text()
        found = []
        for cell in KIT_CELLS:
            match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
            if not match:
                raise MeasurementError(f"{STANDARD_CELLS} has no {cell}")
            found.append(match.group(0))
        # benches write it from several threads, so it appears whole or not at all
        partial = cells.with_name(f"{cells.name}.{threading.get_ident()}")
        partial.write_text("\n".join(found) + "\n")
        partial.replace(cells)
    lines = corner.prelude(title)
    library = f".include {STANDARD_CELLS}"
    if lines.count(library) != 1:
        raise MeasurementError("the shared prelude no longer includes the standard-cell library once")
    lines[lines.index(library)] = f".include {cells}"
    return lines


# Oscillator

def oscillator_stages(band):
    """Oscillator with its coil, bias, dividers, output buffer and their loads, vctrl left open."""
    return [
        "Xbias vdd 0 hi ib_cp ib_vco ib_div ib_buf vcal bias",
        f"Xvco vdd 0 vctrl {code_bits(band, 4)} ib_vco lo lp ln lct vco",
        "Xcoil lp ln lct 0 coil",
        "Xdiv4 vdd 0 lp ln ib_div div4p div4n cml_div4",
        "Xdiv8 vdd 0 div4p div4n hi fb tspc_div8",
        "Xout vdd 0 lp ln ib_buf out outbuf",
        "Cload out 0 100f",
        "Xfb_load fb 0 0 vbench vbench fb_next sky130_fd_sc_hd__buf_2",
        "* pump reference input stands in for the charge pump",
        "Xcp_mirror ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    ]


def start_lines(kick, control):
    """A settled start (kick None) with vctrl's servo aimed at `control`, or the tank started
    from a pair of voltages (lp, ln) with every other node at its operating point."""
    if kick is None:
        return settled_start_lines(control=control)
    return [f".ic v(lp)={kick[0]} v(ln)={kick[1]}"]


def oscillator_lines(corner, band, control, tail, kick=None):
    """Oscillator with its coil, bias, dividers and output buffer, control voltage fixed."""
    lines = corner.prelude(f"oscillator, band {band}, vctrl {control}")
    lines += oscillator_stages(band)
    lines += [
        "* control node: source through the filter's own resistance and capacitance",
        ("Rcontrol vcal vctrl 14.4k" if control is None else f"Vcontrol control 0 {control}\nRcontrol control vctrl 14.4k"),
        "Ccontrol vctrl 0 1.3p",
    ]
    lines += start_lines(kick, "vcal" if control is None else "control")
    lines += [
        f".tran {STEP} {tail} 0 {STEP}",
        ".save v(lp) v(ln) v(out) v(vcal) v(vctrl)",
    ]
    return lines


# Settled start of an oscillator point
#
# The tank starts from a 1 mA, 100 ps kick. While its swing builds, a bench servo holds the
# mean of each varactor gate pair at its tap, of each bank unit's plates at their bias, of the
# tail gate at the bias line and of vctrl at its source, then lets go. Those nodes sit behind
# 14 to 92 kOhm, so left alone they take hundreds of ns to settle, and a point read 10 ns after
# the start is off by several MHz. Each servo senses through two buffered 0.15 ns poles, so the
# 2.56 GHz swing barely reaches its current, and pushes into the node alone, never into the
# tap behind it.
SERVO_RELEASE = 8e-9
SERVO_FADE = 1e-9
SERVO_TAU = 0.7e-9
SLICES = 4
BANK_UNITS = ((0, 1), (1, 2), (2, 4), (3, 8))
GATE_CAPACITANCE = 1.7e-12
PLATE_CAPACITANCE = 0.1e-12
CONTROL_NODE_CAPACITANCE = 2.7e-12
TAIL_GATE_CAPACITANCE = 10e-12
KICK = "Ikick ln lp PULSE(0 1m 0 20p 20p 100p 1)"
# a settled point is read from 1 ns after the servos have let go, over at least 9 periods
POINT_TAIL = 14.5e-9
READ_START = 10e-9
READ_CYCLES = 9
DRIFT_LIMIT = 0.5e6


def servo_lines(name, nodes, target, capacitance, tau=SERVO_TAU):
    """A servo that drives the mean of `nodes` to `target` with time constant `tau`, gated by v(servo)."""
    if not nodes or not (capacitance > 0 and tau > 0):
        raise SimulationError(f"servo {name}: needs nodes, a capacitance and a time constant")
    gain = capacitance / tau
    mean = " + ".join(f"v({node})" for node in nodes)
    lines = [
        f"Bservo_{name}_a servo_{name}_a 0 V = ({mean}) / {len(nodes)} - v({target})",
        f"Rservo_{name}_a servo_{name}_a servo_{name}_b 1k",
        f"Cservo_{name}_b servo_{name}_b 0 0.15p",
        f"Bservo_{name}_c servo_{name}_c 0 V = v(servo_{name}_b)",
        f"Rservo_{name}_c servo_{name}_c servo_{name}_d 1k",
        f"Cservo_{name}_d servo_{name}_d 0 0.15p",
    ]
    for index, node in enumerate(nodes):
        lines.append(f"Bservo_{name}_{index} {node} 0 I = v(servo_{name}_d) * v(servo) * {gain:.4e}")
    return lines


@functools.lru_cache(maxsize=None)
def inner_separator(netlist):
    """'.' between a bank unit or slice and its own net when the oscillator core in `netlist` is the
    schematic, '_' when it is the drawn core's flat netlist."""
    try:
        text = pathlib.Path(netlist).read_text().lower()
    except OSError as error:
        raise SimulationError(f"cannot read the netlist {netlist}: {error}") from None
    if not re.search(r"^\.subckt\s+vco\s", text, re.MULTILINE):
        raise SimulationError(f"{netlist} has no oscillator core")
    if re.search(r"^\.subckt\s+vco_slice\s", text, re.MULTILINE):
        return "."
    if re.search(r"\sxv1_gate_p\s", text):
        return "_"
    raise SimulationError(f"{netlist}: the oscillator core has neither slice subcircuits nor flat slice nets")


def settled_start_lines(vco="xvco", control="control", release=SERVO_RELEASE, fade=SERVO_FADE,
                        tail_reference="ib_vco", netlist=None):
    """Kick and servos for the oscillator instance `vco`; `control` is vctrl's source node, or None
    to leave vctrl alone. A release of None keeps the servos on for the whole run. The servos'
    inner nets are named as the netlist (SIGNOFF_NETLIST by default) names them."""
    inner = inner_separator(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    if release is None:
        lines = ["Vservo servo 0 1"]
    else:
        lines = [f"Vservo servo 0 PWL(0 1 {release:.4e} 1 {release + fade:.4e} 0)"]
    lines.append(KICK)
    if control is not None:
        lines += servo_lines("control", ["vctrl"], control, CONTROL_NODE_CAPACITANCE)
    for index in range(1, SLICES + 1):
        lines += servo_lines(f"gate{index}", [f"{vco}.xv{index}{inner}gate_p", f"{vco}.xv{index}{inner}gate_n"],
                             f"{vco}.tap{index}", GATE_CAPACITANCE)
    for bit, count in BANK_UNITS:
        for unit in range(count):
            lines += servo_lines(f"plate{bit}_{unit}", [f"{vco}.xb{bit}_{unit}{inner}plate_p",
                                                        f"{vco}.xb{bit}_{unit}{inner}plate_n"],
                                 f"{vco}.band{bit}_b", PLATE_CAPACITANCE)
    lines += servo_lines("tail", [f"{vco}.tail_gate"], tail_reference, TAIL_GATE_CAPACITANCE)
    return lines


# Oscillator after a start, a band change and a control step
DYNAMICS_RUN = 200e-9
CHANGE_AT = 15e-9
LAG_STEP = 0.02


def changed_oscillator_lines(corner, band, voltage, stop, change):
    """The oscillator on a stiff vctrl at `voltage`. `change` None leaves a settled oscillator
    alone, "start" starts it as the transistor loop does (lp at 0.9 V, ln at 0.3 V, no servo),
    "band" flips the band's lowest bit through a kit buffer at CHANGE_AT and "control" steps
    vctrl by LAG_STEP there."""
    lines = corner.prelude(f"oscillator {change or 'settled'}, band {band}, vctrl {voltage:.3f}")
    stages = oscillator_stages(band)
    edge = f"{CHANGE_AT:.4e} {{0}} {CHANGE_AT + CODE_EDGE:.4e} {{1}}"
    control = f"Vcontrol control 0 {voltage:.4f}"
    if change == "band":
        first, last = (0.0, corner.vdd) if band % 2 == 0 else (corner.vdd, 0.0)
        bits = code_bits(band, 4).split()
        stages = [line.replace(f"Xvco vdd 0 vctrl {' '.join(bits)} ", f"Xvco vdd 0 vctrl bit0 {' '.join(bits[1:])} ")
                  for line in stages]
        stages += [f"Vbit0 bit0_source 0 PWL(0 {first} " + edge.format(first, last) + ")",
                   "Xbit0_buffer bit0_source 0 0 vbench vbench bit0 sky130_fd_sc_hd__buf_2"]
    elif change == "control":
        control = (f"Vcontrol control 0 PWL(0 {voltage:.4f} "
                   + edge.format(f"{voltage:.4f}", f"{voltage + LAG_STEP:.4f}") + ")")
    elif change not in (None, "start"):
        raise SimulationError(f"{change!r} is not a change of the oscillator (start, band or control)")
    if not any(line.startswith("Xvco ") for line in stages):
        raise SimulationError("the oscillator stages have no Xvco line")
    lines += stages
    lines += [control, "Rcontrol control vctrl 100", f"Ccontrol vctrl 0 {CONTROL_CAPACITANCE:g}"]
    lines += start_lines((0.9, 0.3) if change == "start" else None, "control")
    lines.append(f".tran {STEP} {stop:.6e} 0 {STEP}")
    return lines


def control_points(vdd):
    top = vdd - CONTROL_MARGIN
    points = list(np.arange(CONTROL_MARGIN, top - 1e-6, 0.05)) + [top]
    return [round(float(point), 4) for point in points]


def stiff_oscillator_lines(corner, band, control, tail, kick=None):
    """The oscillator bench's deck, with vctrl driven through 100 ohm.

    The tank rectifies a few uA into vctrl, which moves the node by tens of mV through the
    oscillator bench's 14.4 kOhm. The model's table is in the DC voltage at the node, so we
    drive it stiffly and record the mean that the node really has.
    """
    lines = oscillator_lines(corner, band, control, tail, kick)
    index = [i for i, line in enumerate(lines) if line.startswith("Vcontrol")]
    if len(index) != 1:
        raise SimulationError("the oscillator deck has no single Vcontrol line to replace")
    lines[index[0]] = f"Vcontrol control 0 {control:.4f}\nRcontrol control vctrl 100"
    lines = [line for line in lines if not line.startswith(".save")]
    return lines + [".save v(lp) v(ln) v(vctrl)"]


def stepped_oscillator_lines(corner, band, source, series, stop, held=None):
    """Oscillator with its coil, bias and next stages, vctrl driven from the source element named Vcontrol.

    The gate and plate servos stay on for the whole run, so that every step is read on the
    settled curve. vctrl's own servo, aimed at the node `held`, is only for a run that holds
    one voltage, because in a stepped run the charge that vctrl draws is measured.
    """
    lines = buffer_prelude(corner, f"detector bench oscillator, band {band}")
    lines += oscillator_stages(band)
    lines += [
        "* control node: the filter's C2 behind a source resistance",
        source,
        f"Rcontrol control vctrl {series}",
        f"Ccontrol vctrl 0 {CONTROL_CAPACITANCE}",
    ]
    lines += settled_start_lines(control=held, release=None)
    lines.append(f".tran {STEP} {stop:.6e} 0 {STEP}")
    return lines


# Detector, pump and filter

RTL = pathlib.Path(__file__).resolve().parents[1] / "rtl"
# the phase race's length until band_search declares PHASE_LENGTH
def rtl_localparam(path, name):
    """An integer localparam of an RTL file. A missing file, or a name that is not exactly one
    `localparam int` of a plain integer, fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = re.findall(rf"^\s*localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} localparams {name} of a plain integer, expected one")
    return int(found[0])


def phase_length(path=RTL / "band_search.sv"):
    """The phase race's length M, band_search's PHASE_LENGTH."""
    value = rtl_localparam(path, "PHASE_LENGTH")
    if not 2 <= value <= 1024:
        raise MeasurementError(f"{path}: PHASE_LENGTH = {value} is no race length")
    return value


def bias_cycles(path=RTL / "sequencer.sv"):
    """Reference cycles of the sequencer's bias settling before the first race."""
    value = rtl_localparam(path, "BIAS_CYCLES")
    if value < 1:
        raise MeasurementError(f"{path} has no BIAS_CYCLES of one cycle or more")
    return value


def pfd_ports(netlist):
    """Port list of the pfd in the simulated netlist, which must be the race sampler's."""
    match = re.search(r"^\.subckt\s+pfd\s+(.*)$", pathlib.Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE)
    if not match:
        raise MeasurementError(f"{netlist} has no pfd subcircuit")
    ports = [port for port in match.group(1).split() if "=" not in port]
    if ports != PFD_PORTS:
        raise MeasurementError(f"pfd ports {' '.join(ports)} are not {' '.join(PFD_PORTS)}")
    return ports


def subcircuit_ports(corner, name):
    """Port list of a cell as the corner's netlist defines it."""
    pattern = re.compile(rf"^\.subckt\s+{name}\s+(.*)$", re.IGNORECASE)
    for line in corner.netlist.read_text().splitlines():
        found = pattern.match(line.strip())
        if found:
            return found.group(1).split()
    raise SimulationError(f"no .subckt {name} in {corner.netlist}")


def detector_instance(corner, name, ref, fb, rst, prefix):
    """A pfd instance with its race sampler disarmed (arm low) and every output on a node named
    with `prefix`; also whether it has `wide`."""
    ports = subcircuit_ports(corner, "pfd")
    nodes = {"vdd": "vdd", "vss": "0", "ref": ref, "fb": fb, "rst": rst, "arm": "lo"}
    line = [f"X{name}"]
    for port in ports:
        line.append(nodes.get(port, f"{prefix}{port}"))
    return " ".join(line + ["pfd"]), "wide" in ports


def retime_lines(clock, release, retimed):
    """The top's retime flop on its own: `release` taken on the rising edges of `clock`."""
    return [f"Xretime {clock} {release} 0 0 vdd vdd {retimed} sky130_fd_sc_hd__dfxtp_1"]


def clock_source(name, edges, vdd):
    """Clock with its 50 % points at the given rising edges and half a reference period high."""
    points = ["0 0"]
    for edge in edges:
        for time, level in ((edge - CLOCK_EDGE / 2, 0), (edge + CLOCK_EDGE / 2, vdd),
                            (edge + PERIOD / 2 - CLOCK_EDGE / 2, vdd), (edge + PERIOD / 2 + CLOCK_EDGE / 2, 0)):
            points.append(f"{time:.6e} {level:g}")
    return f"V{name} {name}_source 0 PWL(" + " ".join(points) + ")"


def buffered_clock(name, node, edges, vdd):
    """A bench clock from a list of (rise, fall) times, through a kit buffer."""
    points = ["0 0"]
    for rise, fall in edges:
        points += [f"{rise - 50e-12:.6e} 0", f"{rise + 50e-12:.6e} {vdd}", f"{fall - 50e-12:.6e} {vdd}", f"{fall + 50e-12:.6e} 0"]
    return [f"V{name} {name}_source 0 PWL({' '.join(points)})",
            f"X{name}_buffer {name}_source 0 0 vbench vbench {node} sky130_fd_sc_hd__buf_2"]


def divider_output_lines(netlist, source, node):
    """The divider's last two inverters, copied from its subcircuit, from `source` to `node`, with
    the subcircuit's wire loads on their nets."""
    match = re.search(r"^\.subckt\s+tspc_div8\s+(.*?)^\.ends", pathlib.Path(netlist).read_text(),
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasurementError(f"{netlist} has no tspc_div8 subcircuit")
    body = [line.split() for line in match.group(1).splitlines()[1:] if line.strip() and not line.startswith("*")]
    ports = match.group(1).splitlines()[0].split()
    if ports[-1] != "fb":
        raise MeasurementError(f"tspc_div8's last port is {ports[-1]}, not fb")

    def driver(net):
        found = [fields for fields in body if len(fields) > 4 and fields[0].upper().startswith("X")
                 and fields[4] == net and fields[3] != net]
        if len(found) != 1:
            raise MeasurementError(f"tspc_div8 has {len(found)} drivers of {net}, expected one inverter")
        return found[0]

    last = driver("fb")
    first = driver(last[3])
    nets = {first[3]: source, last[3]: f"{node}_inner", "fb": node, "vdd": "vdd", "vss": "0"}
    lines = []
    for fields in (first, last):
        lines.append(" ".join([f"Xdivider_{fields[0][1:]}"] + [nets[net] for net in fields[1:5]] + fields[5:]))
    for fields in body:
        if fields[0].upper().startswith("C") and len(fields) == 4 and fields[1] in nets and fields[2] == "vss":
            lines.append(f"Cdivider_{fields[0][1:]} {nets[fields[1]]} 0 {fields[3]}")
    return lines


def detector_lines(corner, title, clocks, ports, load, pfd_outputs, pump_inputs, pump_control, top=False):
    """Detector, pump and filter with the pump's output through a sense source into vctrl.

    The clocks come through kit buffers. With `top`, fb comes on through the divider's own output
    stage and ref also clocks the top's retime flop, so that the detector's inputs see the edges
    that they see in the top level.

    Every deck of the bench that measures the pump must list the same instances in the same
    order, because the kit draws each device's mismatch in the order of the netlist. Only
    sources, passive loads and node names may differ.
    """
    if list(ports) != PFD_PORTS:
        raise MeasurementError(f"the deck is written for pfd ports {' '.join(PFD_PORTS)}, not {' '.join(ports)}")
    lines = buffer_prelude(corner, title)
    lines += [
        "* clocks through kit buffers",
        clocks[0],
        "Xref_buffer ref_source 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2",
        clocks[1],
        f"Xfb_buffer fb_source 0 0 vbench vbench {'fb_stage' if top else 'fb'} sky130_fd_sc_hd__buf_2",
        clocks[2],
        "Xpfd_buffer pfd_source 0 0 vbench vbench pfd_rst sky130_fd_sc_hd__buf_2",
        "Xbias vdd 0 hi ib_cp ib_vco ib_div ib_buf vcal bias",
        f"Xpfd vdd 0 ref fb pfd_rst lo {pfd_outputs} wide late pfd",
        f"Xpump vdd 0 {pump_inputs} {code_bits(PUMP_CODE, 6)} ib_cp pump_out {pump_control} chargepump",
        f"Xfilter vdd 0 vctrl vc1 vcal {code_bits(RESISTOR_CODE, 5)} lo loopfilter",
    ]
    if top:
        # after the blocks, so that they draw the same mismatch as in the decks without
        lines += [
            "* fb through the divider's output stage and ref into the retime flop, as in the top level",
            *divider_output_lines(corner.netlist, "fb_stage", "fb"),
            *retime_lines("ref", "lo", "retimed"),
            "Cw_fb fb 0 5f",
            "Cw_ref_retime ref 0 3f",
        ]
    lines.append("Xwide_load wide 0 0 vbench vbench wide_next sky130_fd_sc_hd__buf_2")
    lines += ["* mirror inputs of the blocks that are not simulated here"]
    for pin in ("ib_vco", "ib_div", "ib_buf"):
        lines.append(f"X{pin}_load {pin} {pin} vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 "
                     "ad=2.32 as=2.32 pd=16.58 ps=16.58")
    lines += [
        "Vpump_sense pump_out vctrl 0",
        "* oscillator control input, its capacitance measured in the tuning run",
        f"Cvco_input vctrl 0 {load:.4e}",
        "* wire loads between blocks, as in the top level",
        "Cw_up up 0 3f", "Cw_upb upb 0 3f", "Cw_dn dn 0 3f", "Cw_dnb dnb 0 3f",
        "Cw_vctrl vctrl 0 10f", "Cw_vcal vcal 0 10f",
    ]
    return lines


def pump_code_lines(corner, lock_voltage, codes):
    """Pump with UP on and with DN on at each code, its output held at the lock voltage."""
    lines = corner.prelude("pump currents by code")
    lines.append(f"Vlock lock 0 {lock_voltage:.4f}")
    meters = []
    for code in codes:
        for direction in ("up", "dn"):
            name = f"{direction}{code}"
            bias, outputs, _ = bias_lines(name)
            up, dn = ("hi", "lo") if direction == "up" else ("lo", "hi")
            upb, dnb = ("lo" if up == "hi" else "hi"), ("lo" if dn == "hi" else "hi")
            lines += bias
            lines += [
                f"Vmeter_{name} lock vctrl_{name} 0",
                f"Xpump_{name} vdd 0 {up} {upb} {dn} {dnb} hi lo {code_bits(code, PUMP_BITS)} {outputs['ib_cp']} "
                f"vctrl_{name} vc1_{name} chargepump",
                f"Rtie_{name} vc1_{name} vctrl_{name} 1",
            ]
            meters.append(f"Vmeter_{name}")
    return lines, meters


PULSE_WIDTHS = (0.25e-9, 0.5e-9, 1e-9, 2e-9)
PULSE_CODES = (PUMP_CODE, 63)
PULSE_START = 5e-9
PULSE_SPACING = 12.5e-9
PULSE_ON = 20e-9


def pulse_schedule():
    """Start of each single pulse, then the start and end of the long pulse that gives Icp."""
    starts = [PULSE_START + PULSE_SPACING * index for index in range(len(PULSE_WIDTHS))]
    steady = starts[-1] + PULSE_SPACING
    return starts, (steady, steady + PULSE_ON)


def pulse_charge_lines(corner, lock_voltage):
    """Pumps with vctrl and the replica's input held at the lock voltage, each fed single UP or
    DN pulses of every width and then one long pulse, at each code.

    Each pump's switch pair is driven from its own complementary kit buffers, and its other pair
    stays on the replica.
    """
    starts, steady = pulse_schedule()
    pulses = [(start, start + width) for start, width in zip(starts, PULSE_WIDTHS)] + [steady]
    lines = corner.prelude("pump charge per pulse")
    for name, high, low in (("pulse", corner.vdd, 0.0), ("pulse_b", 0.0, corner.vdd)):
        points = [f"0 {low:g}"]
        for rise, fall in pulses:
            points += [f"{rise - 50e-12:.6e} {low:g}", f"{rise + 50e-12:.6e} {high:g}",
                       f"{fall - 50e-12:.6e} {high:g}", f"{fall + 50e-12:.6e} {low:g}"]
        lines.append(f"V{name} {name}_source 0 PWL({' '.join(points)})")
    lines.append(f"Vlock lock 0 {lock_voltage:.4f}")
    meters = []
    for code in PULSE_CODES:
        for direction in ("up", "dn"):
            name = f"{direction}{code}"
            bias, outputs, _ = bias_lines(name)
            pins = f"pulse_{name} pulse_b_{name} lo hi" if direction == "up" else f"lo hi pulse_{name} pulse_b_{name}"
            lines += bias
            lines += [
                f"Xpulse_{name} pulse_source 0 0 vbench vbench pulse_{name} sky130_fd_sc_hd__buf_4",
                f"Xpulse_b_{name} pulse_b_source 0 0 vbench vbench pulse_b_{name} sky130_fd_sc_hd__buf_4",
                f"Vmeter_{name} lock vctrl_{name} 0",
                f"Xpump_{name} vdd 0 {pins} hi lo {code_bits(code, PUMP_BITS)} {outputs['ib_cp']} "
                f"vctrl_{name} lock chargepump",
            ]
            meters.append(f"i(Vmeter_{name})")
    lines += [
        "* Gear, because with vctrl held by a source the trapezoid rule leaves the sensed current ringing",
        ".option method=gear reltol=1e-4",
        f".tran 10p {steady[1] + 2e-9:.6e} 0 10p",
    ]
    return lines, meters


def steered_pump_lines(corner, name, code, up):
    """Bias and pump with one switch pair steered to the output, the output on the sweep."""
    bias, outputs, vcal = bias_lines(name)
    on, off = ("hi", "lo") if up else ("lo", "hi")
    return bias + [
        f"Vmeasure_{name} sweep out_{name} 0",
        f"Xpump_{name} vdd 0 {on} {off} {off} {on} hi lo {code_bits(code, 6)} {outputs['ib_cp']} "
        f"out_{name} out_{name} chargepump",
    ], vcal


# Loop

def release_lines(corner, shift, released):
    """Reference, divider and detector releases on the reference grid.

    div_rst_n rises on the falling reference edge before `released`, as the logic drives it, and
    the top's retime flop releases the divider on the rising edge at `released`. A shift moves
    the reference and, through the flop, the divider's release with it. The detector's release
    stays on the grid.
    """
    first = GRID_START + shift
    divider = released + shift - PERIOD / 2
    detector = released + PERIOD / 2
    return [
        f"Vref ref_source 0 PULSE(0 {corner.vdd} {first - 50e-12:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})",
        "Xref_buffer ref_source 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2",
        f"Vdiv_release div_source 0 PWL(0 0 {divider - 50e-12:.6e} 0 {divider + 50e-12:.6e} {corner.vdd})",
        "Xdiv_buffer div_source 0 0 vbench vbench div_rst_n sky130_fd_sc_hd__buf_2",
        f"Vpfd_release pfd_source 0 PWL(0 {corner.vdd} {detector - 50e-12:.6e} {corner.vdd} {detector + 50e-12:.6e} 0)",
        "Xpfd_buffer pfd_source 0 0 vbench vbench pfd_rst sky130_fd_sc_hd__buf_2",
    ]


def checked_schedule(schedule):
    """A code schedule as plain integers, or an error for one that the blocks cannot take."""
    def whole(value):
        return isinstance(value, (int, np.integer)) and not isinstance(value, bool)

    try:
        cycles, window, after = schedule
        pairs = [tuple(window), tuple(after)]
    except (TypeError, ValueError):
        raise MeasurementError(f"{schedule!r} is not a code schedule (cycles, window codes, codes after)") from None
    if not whole(cycles) or cycles < 0:
        raise MeasurementError(f"the window must last a whole number of reference cycles, got {cycles!r}")
    for pair in pairs:
        if len(pair) != 2 or not all(whole(code) for code in pair):
            raise MeasurementError(f"{pair!r} is not a pump and a resistor code")
        if not (0 <= pair[0] < 2 ** PUMP_BITS and 0 <= pair[1] < 2 ** RESISTOR_BITS):
            raise MeasurementError(f"codes {pair} do not fit {PUMP_BITS} pump and {RESISTOR_BITS} resistor bits")
    return CodeSchedule(int(cycles), tuple(int(code) for code in pairs[0]), tuple(int(code) for code in pairs[1]))


def switch_back(schedule, released=RELEASED):
    """The falling reference edge where the codes leave the window, counted from the detector's release."""
    return released + PERIOD / 2 + checked_schedule(schedule).cycles * PERIOD


def code_lines(schedule, vdd, released=RELEASED):
    """Pump and resistor code bits through kit buffers, switched by sources with 100 ps edges.

    Returns the deck lines and the pump's and the filter's code nets, least significant bit first.
    A bit that holds its level stays on a tie cell. Every filter bit that switches has its own
    buffer, because the skew between those bits sets the charge that the switch puts on C1 and
    C2. The pump's switching bits share one buffer for each direction, since the pump's own code
    change moves neither vctrl nor vc1 and a buffer for every bit made the settling run about
    17 % slower.
    """
    schedule = checked_schedule(schedule)
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"supply must be a positive voltage, got {vdd!r}")
    when = switch_back(schedule, released)
    lines = []
    nets = []
    for index, (name, bits, shared) in enumerate((("icp", PUMP_BITS, True), ("rsel", RESISTOR_BITS, False))):
        names = []
        for bit in range(bits):
            first, last = (bool((pair[index] >> bit) & 1) for pair in (schedule.window, schedule.after))
            if first == last:
                names.append("hi" if first else "lo")
                continue
            net = f"{name}_{'falling' if first else 'rising'}" if shared else f"{name}{bit}"
            if not any(line.startswith(f"X{net}_buffer ") for line in lines):
                start, end = (vdd, 0.0) if first else (0.0, vdd)
                lines += [
                    f"V{net}_source {net}_source 0 PWL(0 {start} {when - CODE_EDGE / 2:.6e} {start} "
                    f"{when + CODE_EDGE / 2:.6e} {end})",
                    f"X{net}_buffer {net}_source 0 0 vbench vbench {net} sky130_fd_sc_hd__buf_2",
                ]
            names.append(net)
        nets.append(" ".join(names))
    return lines, nets[0], nets[1]


def transistor_loop_lines(corner, band, preset, shift, stop, schedule=STATIC_CODES):
    """Whole loop on transistors, started from a preset control voltage, with the codes of
    `schedule` switched on the shifted reference."""
    drivers, pump, resistor = code_lines(schedule, corner.vdd, RELEASED + shift)
    lines = corner.prelude("closed loop on transistors", top=True)
    lines += release_lines(corner, shift, RELEASED)
    lines += drivers
    lines += [
        f"Xalric vdd 0 ref lp ln lct out fb vctrl hi lo {code_bits(band, 4)} {pump} "
        f"{resistor} lo hi div_rst_n pfd_rst lo wide late alric",
        "Xcoil lp ln lct 0 coil",
        "Cload out 0 100f",
        f".ic v(vctrl)={preset:.4f} v(xalric.vc1)={preset:.4f} v(lp)=0.9 v(ln)=0.3",
        f".tran {STEP} {stop:.6e} 0 {STEP}",
    ]
    return lines


def frequency_lines(table, dynamics):
    """The fitted oscillator's frequency in GHz, with the lag and drift of `dynamics` when given."""
    if dynamics is None:
        return [f"Bfrequency frequency 0 V = pwl(v(vctrl), {table})"]
    try:
        share, lag_tau, drift, drift_tau = (float(dynamics[name]) for name in
                                            ("lag_share", "lag_tau_s", "start_drift_hz", "drift_tau_s"))
    except (KeyError, TypeError, ValueError):
        raise MeasurementError(f"oscillator dynamics need lag_share, lag_tau_s, start_drift_hz and drift_tau_s, "
                               f"got {dynamics!r}") from None
    if not (0 <= share < 1 and lag_tau > 0 and drift_tau > 0 and math.isfinite(drift)):
        raise MeasurementError(f"oscillator dynamics out of range: {dynamics!r}")
    return [
        "* vctrl through the varactor gates' lag, and the drift since the oscillator started",
        f"Blag 0 lagged I = (v(vctrl) - v(lagged)) / {lag_tau:.4e}",
        "Clag lagged 0 1",
        f"Bfrequency frequency 0 V = pwl({1 - share:.5f} * v(vctrl) + {share:.5f} * v(lagged), {table})"
        f" + {drift / 1e9:.6e} * exp(-time / {drift_tau:.4e})",
    ]


def settling_loop_lines(corner, voltages, frequencies, preset, load, stop=LOOP_RUN, schedule=ACQUISITION,
                        dynamics=None):
    """Detector, pump, filter and bias on transistors around an oscillator and divider fitted to
    the transistor oscillator's tuning curve at this corner, with the codes of `schedule`.

    The fitted divider is a phase integrator: its excess phase in fb cycles is the integral of
    (f - 2.56 GHz) / 32, so the node stays small and keeps its accuracy over the whole run.
    With `dynamics` (lag_share, lag_tau_s, start_drift_hz, drift_tau_s) the curve maps
    vctrl less its lag, and the drift since the oscillator's start at t = 0 is added.
    """
    table = ", ".join(f"{v:.4f}, {f / 1e9:.6f}" for v, f in zip(voltages, frequencies))
    offset = ((GRID_START + START_ERROR) * REFERENCE) % 1.0
    drivers, pump, resistor = code_lines(schedule, corner.vdd)
    lines = corner.prelude("settling run, fitted oscillator and divider")
    lines += release_lines(corner, 0.0, RELEASED)
    lines += drivers
    lines += [
        "Xbias vdd 0 hi ib_cp ib_vco ib_div ib_buf vcal bias",
        "Xpfd vdd 0 ref fb pfd_rst lo up upb dn dnb hold wide late pfd",
        f"Xpump vdd 0 up upb dn dnb hi hold {pump} ib_cp vctrl vc1 chargepump",
        f"Xfilter vdd 0 vctrl vc1 vcal {resistor} lo loopfilter",
        "* mirror inputs of the blocks that are not simulated here",
    ]
    for pin in ("ib_vco", "ib_div", "ib_buf"):
        lines.append(f"X{pin}_load {pin} {pin} vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58")
    lines += [
        "* Bench capacitor in place of the oscillator's control input, which loads vctrl with its",
        "* varactor wells. The fitted oscillator draws no current of its own.",
        f"Cvco_input vctrl 0 {load:.4e}",
        *frequency_lines(table, dynamics),
        f"Bphase 0 phase I = (v(frequency) - {TARGET / 1e9}) * {1e9 / DIVIDE}",
        "Cphase phase 0 1",
        f"Bdivider fb_wave 0 V = {corner.vdd / 2} * (1 + sin(2 * pi * ({REFERENCE} * time + v(phase) - {offset:.6f})))",
        "Xfb_buffer fb_wave 0 0 vbench vbench fb sky130_fd_sc_hd__buf_2",
        f".ic v(vctrl)={preset:.4f} v(vc1)={preset:.4f} v(phase)=0" + (f" v(lagged)={preset:.4f}" if dynamics else ""),
        "* At the default trtol the 100 ps step lets the trapezoid rule add about 3 fC to every",
        "* pump pulse, which shows as 25 ps of static phase error. trtol = 1 removes it.",
        ".option trtol=1",
        f".tran 10p {stop:.6e} 0 {SETTLING_STEP}",
    ]
    return lines
