"""Corner, deck prelude and ngspice runs shared by the ALRIC command benches."""

import copy
import os
import pathlib
import re
import subprocess
import sys
import threading
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
STANDARD_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# the kit varactor's overflow on a rejected Newton step, in its cosh() and in a product
PROGRESS = re.compile(r"^\s*Reference value\s*:\s*[-+]?\d+(\.\d*)?([eE][-+]?\d+)?")
TOLERATED = re.compile(r"Error: [-+0-9.eE]+ out of range for cosh|Error: [-+0-9.eE]+, [-+0-9.eE]+ out of range for \*")


class SimulationError(RuntimeError):
    pass


def progress(text):
    """One line on standard error, which signoff keeps in the run's command.log as it comes."""
    print(f"progress {time.strftime('%H:%M:%S')} {text}", file=sys.stderr, flush=True)


# kit load on a block output that the deck does not simulate
MIRROR_LOAD = "sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58"


def bias_lines(name, used=("ib_cp",)):
    """Bias cell whose unused current outputs sink into mirror-input loads."""
    outputs = {pin: f"{pin}_{name}" for pin in ("ib_cp", "ib_vco", "ib_div", "ib_buf")}
    lines = [f"Xbias_{name} vdd 0 hi {outputs['ib_cp']} {outputs['ib_vco']} {outputs['ib_div']} "
             f"{outputs['ib_buf']} vcal_{name} bias"]
    for pin, node in outputs.items():
        if pin not in used:
            lines.append(f"X{node}_load {node} {node} vdd vdd {MIRROR_LOAD}")
    return lines, outputs, f"vcal_{name}"


def bad_lines(text):
    """Error lines of an ngspice log.

    The kit's varactor model overflows in its cosh() and in a product on wild Newton steps of
    the operating point. ngspice rejects that step and converges, so only those exact messages
    are let through. A .noise run's progress count has no line end, so a message may follow it
    on its line.
    """
    return [line for line in text.splitlines()
            if any(word in line.lower() for word in ("error", "aborted", "timestep too small", "singular matrix"))
            and not TOLERATED.fullmatch(PROGRESS.sub("", line).strip())]


def code_bits(value, bits):
    """Tie nets for a static code, least significant bit first."""
    return " ".join(("hi" if (value >> bit) & 1 else "lo") for bit in range(bits))


class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP") if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ.get("SIGNOFF_CORNER", "corner")
        for path in (self.header, self.netlist, STANDARD_CELLS):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        self.temperature = float(os.environ["SIGNOFF_TEMP"])
        self.cpu = 0.0
        # schematics that a bench includes beside the netlist that signoff gives it
        self.schematics = []
        self.lock = threading.Lock()
        self.drifts = {}

    def note_drift(self, label, drift):
        """Record a settled point's frequency drift over its read window, in Hz."""
        with self.lock:
            self.drifts[label] = float(drift)

    def worst_drift(self):
        """The recorded drift of largest size, in Hz, or an error when no point recorded one."""
        with self.lock:
            if not self.drifts:
                raise SimulationError("no settled oscillator point recorded its drift")
            return max(self.drifts.values(), key=abs)

    def at_temperature(self, temperature):
        """A copy of this corner whose header sets another temperature, process and supply unchanged."""
        text = self.header.read_text()
        lines = [line for line in text.splitlines() if line.lower().startswith(".temp")]
        if len(lines) != 1:
            raise SimulationError(f"{self.header} has {len(lines)} .temp lines, expected one")
        moved = copy.copy(self)
        moved.header = self.folder / f"header_{temperature}.spice"
        moved.header.write_text(text.replace(lines[0], f".temp {temperature}"))
        moved.name = f"{self.name} at {temperature} C"
        moved.cpu = 0.0
        return moved

    def prelude(self, title, top=False):
        lines = [
            f"* ALRIC {title}, corner {self.name}",
            f".include {self.header}",
            f".include {self.netlist}",
            *(f".include {path}" for path in self.schematics),
            f".include {STANDARD_CELLS}",
            f".include {ROOT / 'bench/coil.spice'}",
        ]
        if top:
            lines.append(f".include {ROOT / 'circuits/alric.spice'}")
        # Some mismatch samples need more than the default 100 DC iterations. Without them ngspice
        # falls back to a transient operating point, which drops every .ic.
        lines += [
            ".option method=trap itl1=500",
            f"Vdd vdd 0 {self.vdd}",
            f"Vbench vbench 0 {self.vdd}",
            "Xtie_hi vbench 0 0 vbench vbench hi sky130_fd_sc_hd__buf_2",
            "Xtie_lo 0 0 0 vbench vbench lo sky130_fd_sc_hd__buf_2",
        ]
        return lines

    def simulate(self, name, lines):
        deck = self.folder / f"{name}.spice"
        log = self.folder / f"{name}.log"
        deck.write_text("\n".join(lines + [".end", ""]))
        started = time.monotonic()
        progress(f"{self.name}: {name} started")
        # CPU time of this child alone, since a bench may run several decks at once
        with open(log, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu += seconds
        bad = bad_lines(log.read_text(errors="replace"))
        if process.returncode != 0 or bad:
            progress(f"{self.name}: {name} failed")
            raise SimulationError(f"{deck.name}: ngspice exit {process.returncode}: {'; '.join(bad[:3])}")
        progress(f"{self.name}: {name} finished, {time.monotonic() - started:.0f} s of wall time, {seconds:.0f} s of CPU")
        return seconds
