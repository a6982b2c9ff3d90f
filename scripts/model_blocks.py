# Block runs for the PSRR model

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model import blocks  # noqa: E402
from model.psrr import FREQUENCIES, PsrrParameters  # noqa: E402
from ngspice_run import SimulationError, read_raw, vector  # noqa: E402

TOP_LEVEL = ROOT / "cells" / "plavr.spice"
PSRR_DECK = ROOT / "benches" / "psrr.sp"
TOP_CELL = "plavr"
OPEN_CELL = "plavr_open"
WIRE_LOAD = "cparasitic"
GROUND = "0"
AC_SWEEP = "ac dec 20 1 1meg"

# Load resistor of the psrr bench, 10 mA at 1.2 V
LOAD_ELEMENT = "rload"

# Blocks of each run, by instance name in plavr_open. The start-up, bias and
# filter touch both the reference and the gate path, so both runs hold them.
REFERENCE_BLOCKS = ("xcore", "xbgamp", "xfilter", "xstartup", "xbias")
FORWARD_BLOCKS = ("xstartup", "xbias", "xfilter", "xamp", "xbuffer", "xlimit", "xpass")
PASS_BLOCKS = ("xpass",)
DIVIDER_BLOCKS = ("xdivider",)

# Nets left to the blocks of a run rather than held at their levels: the
# start-up's reference gate, which only the enable block also uses, and the
# nets that the power-good block only senses with gates. Held, they would
# stop the reference gate following vio and the core's copy current and vref
# moving, which they do in the regulator.
START_REFERENCE = "pr"
SENSED_BY_POWER_GOOD = ("vref", "icopy", "hold")

# A running core holds vref near 0.8 V
BANDGAP_MIN = 0.6

# Block operating points must land on the regulator's
LEVEL_TOLERANCE = 5e-3
REFERENCE_TOLERANCE = 2e-3

# Servo on fb that holds ea at its running level, below a microhertz
SERVO_GAIN = -100
SERVO_SECONDS = 1e9


# Netlist reading

def spice_lines(text):
    """Logical lines in lower case, without comments, continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SimulationError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


class Instance:
    def __init__(self, line):
        words = line.split()
        names = [word for word in words if "=" not in word]
        if not words[0].startswith("x") or len(names) < 3:
            raise SimulationError(f"not a subcircuit instance: {line!r}")
        self.name, self.nets, self.cell = names[0], names[1:-1], names[-1]
        self.parameters = [word for word in words if "=" in word]

    def line(self):
        return " ".join([self.name, *self.nets, self.cell, *self.parameters])


def subcircuits(text):
    """Ports and instances of each subcircuit."""
    found, current = {}, None
    for line in spice_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            found[current][1].append(Instance(line))
    return found


def only(instances, cell, where):
    matches = [instance for instance in instances if instance.cell == cell]
    if len(matches) != 1:
        raise SimulationError(f"{where} holds {len(matches)} instances of {cell}, not one")
    return matches[0]


class TopLevel:
    """The regulator's blocks as plavr_open places them, with nets named as the psrr bench sees them."""

    def __init__(self, top_text, bench_text):
        cells = subcircuits(top_text)
        for cell in (TOP_CELL, OPEN_CELL):
            if cell not in cells:
                raise SimulationError(f"top level lacks subcircuit {cell}")
        top_ports, top_body = cells[TOP_CELL]
        open_ports, open_body = cells[OPEN_CELL]
        loops = only(top_body, OPEN_CELL, TOP_CELL)
        dut = only([Instance(line) for line in spice_lines(bench_text) if line.startswith("x")], TOP_CELL,
                   "psrr bench")

        # Name each plavr_open net as the bench sees it, and note its probe
        to_top = dict(zip(open_ports, loops.nets))
        to_bench = dict(zip(top_ports, dut.nets))
        self.probes = {}
        for instance in open_body:
            nets = []
            for net in instance.nets:
                if net not in to_top:
                    probe = f"v({dut.name}.{loops.name}.{net})"
                elif to_top[net] in to_bench:
                    net = to_bench[to_top[net]]
                    probe = f"v({net})"
                else:
                    net = to_top[net]
                    probe = f"v({dut.name}.{net})"
                nets.append(net)
                self.probes[net] = probe
            instance.nets = nets
        self.instances = open_body
        self.pins = set(to_bench.values())
        self.probes.pop(GROUND, None)

    def group(self, names, levels, free=(), servo=None):
        """Instances of the named blocks, their wire loads, and a source at its level on each net they share."""
        chosen = [instance for instance in self.instances if instance.name in names]
        missing = set(names) - {instance.name for instance in chosen}
        if missing:
            raise SimulationError(f"top level lacks blocks {sorted(missing)}")
        touched = {net for instance in chosen for net in instance.nets}
        loads = [instance for instance in self.instances if instance.cell == WIRE_LOAD and instance.nets[0] in touched]
        outside = set(self.pins)
        for instance in self.instances:
            if instance.name not in names and instance.cell != WIRE_LOAD:
                outside.update(instance.nets)
        shared = sorted((touched & outside) - {GROUND} - set(free))

        lines = ["* blocks as placed in the top level"]
        lines += [instance.line() for instance in chosen + loads]
        lines += ["", "* shared nets held at the regulator's levels"]
        for net in shared:
            if net not in levels:
                raise SimulationError(f"no running level for net {net}")
            if servo and net == servo[0]:
                continue
            lines.append(f"vport_{net} {net} 0 dc {levels[net]:.9g} ac 0")
        if servo:
            lines += servo_lines(*servo, levels)
        return "\n".join(lines) + "\n"


def servo_lines(input_net, output_net, levels):
    return [
        "",
        f"* hold {output_net} at its running level through {input_net}, below a microhertz",
        f"bservo servo_error 0 v = {SERVO_GAIN:g} * (v({output_net}) - {levels[output_net]:.9g})",
        f"rservo servo_error servo_slow {SERVO_SECONDS:g}",
        "cservo servo_slow 0 1",
        f"vport_{input_net} {input_net}_set 0 dc {levels[input_net]:.9g} ac 0",
        f"eservo {input_net} {input_net}_set servo_slow 0 1",
    ]


def regulator_circuit(bench_text, esr, load=None):
    """Elements of the psrr bench, without its includes and its control block.

    With a load in amperes, the bench's load resistor becomes a DC current sink.
    """
    lines = bench_text.splitlines()[1:]
    for end, line in enumerate(lines):
        if line.strip().lower().startswith(".control"):
            break
    else:
        raise SimulationError("psrr bench has no control block")
    circuit = [line for line in lines[:end] if not line.strip().lower().startswith(".include")]
    if load is not None:
        circuit = load_sink(circuit, load)
    return "\n".join([f".param esr={esr:g}", *circuit])


def load_sink(circuit, load):
    """Circuit lines with the load resistor swapped for a current sink of load amperes between its nodes."""
    found = [index for index, line in enumerate(circuit) if line.lower().split()[:1] == [LOAD_ELEMENT]]
    if len(found) != 1:
        raise SimulationError(f"psrr bench holds {len(found)} load resistors {LOAD_ELEMENT}, not one")
    words = circuit[found[0]].split()
    if len(words) < 4:
        raise SimulationError(f"garbled load line {circuit[found[0]]!r}")
    circuit = list(circuit)
    circuit[found[0]] = f"iload {words[1]} {words[2]} dc {load:.9g}"
    return circuit


# Runs

def sweep_frequencies(vectors, what):
    frequency = vector(vectors, "frequency").real
    if frequency.shape != FREQUENCIES.shape or not np.allclose(frequency, FREQUENCIES, rtol=1e-9):
        raise SimulationError(f"{what} swept other frequencies than 20 a decade from 1 Hz to 1 MHz")
    return frequency


def curve(vectors, name):
    """A vector that a 'let' made; ngspice keeps the type, so a current comes back as i(name)."""
    for key in (name, f"i({name})", f"v({name})"):
        if key in vectors:
            return vectors[key]
    return vector(vectors, name)


def read_extra_raw(folder, name, what):
    path = Path(folder) / name
    if not path.is_file():
        raise SimulationError(f"{what} wrote no {name}")
    return read_raw(path)


def run_with_op(simulator, name, title, body, started):
    """Run a deck that writes NAME_op.raw and NAME.raw; return the vectors of both."""
    op_raw = simulator.folder / f"{name}_op.raw"
    op_raw.unlink(missing_ok=True)
    if started:
        _, vectors = simulator.run_started(name, title, body, raw=f"{name}.raw")
    else:
        # A block's operating point by Newton alone, with its nets held at the
        # regulator's levels. At ss_cold KLU met a singular pivot there, and
        # the default solver failed on the start-up's clamp diodes, whose
        # inner nodes only leakage defines once released sits at vio. A
        # 1 TOhm shunt on every node (1 pA a volt) gives them a DC path.
        _, vectors = simulator.run(name, title, ".options sparse rshunt=1e12\n" + body, raw=f"{name}.raw")
    return read_extra_raw(simulator.folder, op_raw.name, title), vectors


class BlockRuns:
    def __init__(self, simulator, top_text=None, bench_text=None):
        self.simulator = simulator
        self.bench_text = bench_text if bench_text is not None else PSRR_DECK.read_text()
        self.top = TopLevel(top_text if top_text is not None else TOP_LEVEL.read_text(), self.bench_text)
        self.levels = None

    def regulator(self, esr):
        """Transistors' vout/vio at 10 mA; the first run also gives every net's running level."""
        name = f"regulator_esr_{esr:g}"
        title = f"PLAVR supply rejection at 10 mA, ESR {esr:g} Ohm"
        probes = " ".join(self.top.probes[net] for net in sorted(self.top.probes))
        body = "\n".join([
            regulator_circuit(self.bench_text, esr),
            ".control",
            "set num_threads=1",
            # The ac writes the operating point it starts from to op1, so a
            # transient start runs once, not once more for an op of its own
            "option keepopinfo",
            "{start}",
            AC_SWEEP,
            f"write {name}.raw v(vout) v(vio)",
            "setplot op1",
            f"write {name}_op.raw {probes}",
            ".endc",
        ])
        op, vectors = run_with_op(self.simulator, name, title, body, started=True)
        levels = {net: float(vector(op, probe)[0].real) for net, probe in self.top.probes.items()}
        levels[GROUND] = 0.0
        if not levels.get("vref", 0) > BANDGAP_MIN:
            raise SimulationError(f"{title}: bandgap core not running, vref = {levels.get('vref', 0):.4g} V")
        if self.levels is None:
            self.levels = levels
        frequency = sweep_frequencies(vectors, title)
        return frequency, vector(vectors, "v(vout)") / vector(vectors, "v(vio)")

    def output(self, load, esr):
        """Transistors' vout at a DC load current, started as the regulator runs are."""
        name = f"regulator_load_{load * 1e3:g}ma"
        title = f"PLAVR output at {load * 1e3:g} mA"
        body = "\n".join([
            regulator_circuit(self.bench_text, esr, load),
            ".control",
            "set num_threads=1",
            "{start}",
            "op",
            f"write {name}.raw v(vout) {self.top.probes['vref']}",
            ".endc",
        ])
        _, vectors = self.simulator.run_started(name, title, body, raw=f"{name}.raw")
        vref = float(vector(vectors, self.top.probes["vref"])[0].real)
        if not vref > BANDGAP_MIN:
            raise SimulationError(f"{title}: bandgap core not running, vref = {vref:.4g} V")
        vout = float(vector(vectors, "v(vout)")[0].real)
        print(f"model: vout {vout:.6f} V at {load * 1e3:g} mA", flush=True)
        return vout

    def check_levels(self, op, nets, tolerance, what):
        worst, where = 0.0, None
        for net in nets:
            difference = abs(float(vector(op, f"v({net})")[0].real) - self.levels[net])
            if difference > worst:
                worst, where = difference, net
        if worst > tolerance:
            raise SimulationError(f"{what} left the regulator's operating point: {where} is "
                                  f"{worst * 1e3:.3g} mV away")
        print(f"model: {what} lies within {worst * 1e3:.3g} mV of the regulator ({where})", flush=True)

    def reference(self, filter_pole_hz):
        """Core with its amplifier and loads, vout and vio each swept."""
        title = "PLAVR reference from vout and vio"
        body = "\n".join([
            self.top.group(REFERENCE_BLOCKS, self.levels, free=("vref_f", START_REFERENCE, *SENSED_BY_POWER_GOOD)),
            ".control",
            "set num_threads=1",
            "{start}",
            "op",
            "write reference_op.raw v(vref) v(va) v(gate) v(icopy)",
            "alter vport_vout acmag=1",
            AC_SWEEP,
            "alter vport_vout acmag=0",
            "alter vport_vio acmag=1",
            AC_SWEEP,
            "let vout_vref = ac1.v(vref)",
            "let vout_current = ac1.i(vport_vout)",
            "let vio_vref = v(vref)",
            "write reference.raw vout_vref vout_current vio_vref",
            ".endc",
        ])
        op, vectors = run_with_op(self.simulator, "reference", title, body, started=True)
        self.check_levels(op, ("vref", "va", "gate", "icopy"), REFERENCE_TOLERANCE, "reference block")
        frequency = sweep_frequencies(vectors, title)
        return blocks.reference(frequency, *(curve(vectors, name) for name in
                                             ("vout_vref", "vout_current", "vio_vref")), filter_pole_hz)

    def forward(self):
        """Amplifier, buffer and pass gate, with vio, fb and vref each swept."""
        title = "PLAVR error amplifier, buffer and pass gate"
        body = "\n".join([
            self.top.group(FORWARD_BLOCKS, self.levels, free=(START_REFERENCE, "hold"), servo=("fb", "ea")),
            ".control",
            "set num_threads=1",
            "op",
            "write forward_op.raw v(pgate) v(ea) v(tail) v(buf) v(lag) v(vref_f)",
            "alter vport_vio acmag=1",
            AC_SWEEP,
            "alter vport_vio acmag=0",
            "alter vport_fb acmag=1",
            AC_SWEEP,
            "alter vport_fb acmag=0",
            "alter vport_vref acmag=1",
            AC_SWEEP,
            "let vio_pgate = ac1.v(pgate)",
            "let vio_ea = ac1.v(ea)",
            "let fb_pgate = ac2.v(pgate)",
            "let fb_ea = ac2.v(ea)",
            "let vref_pgate = v(pgate)",
            "write forward.raw vio_pgate vio_ea fb_pgate fb_ea vref_pgate",
            ".endc",
        ])
        op, vectors = run_with_op(self.simulator, "forward", title, body, started=False)
        self.check_levels(op, ("pgate", "ea", "tail", "buf", "lag", "vref_f"), LEVEL_TOLERANCE,
                          "amplifier and buffer")
        frequency = sweep_frequencies(vectors, title)
        return frequency, {name: curve(vectors, name) for name in
                           ("vio_pgate", "vio_ea", "fb_pgate", "fb_ea", "vref_pgate")}

    def pass_device(self):
        """Pass device at its running gate, source and drain levels."""
        title = "PLAVR pass device at 10 mA"
        body = "\n".join([
            self.top.group(PASS_BLOCKS, self.levels),
            ".control",
            "set num_threads=1",
            "op",
            "write pass_op.raw i(vport_vout)",
            "alter vport_pgate acmag=1",
            AC_SWEEP,
            "alter vport_pgate acmag=0",
            "alter vport_vout acmag=1",
            AC_SWEEP,
            "let gate_drain = ac1.i(vport_vout)",
            "let gate_gate = ac1.i(vport_pgate)",
            "let drain_drain = i(vport_vout)",
            "let drain_gate = i(vport_pgate)",
            "write pass.raw gate_drain gate_gate drain_drain drain_gate",
            ".endc",
        ])
        op, vectors = run_with_op(self.simulator, "pass", title, body, started=False)
        current = float(vector(op, "i(vport_vout)")[0].real)
        print(f"model: pass device carries {current * 1e3:.4g} mA", flush=True)
        frequency = sweep_frequencies(vectors, title)
        parameters = blocks.pass_device(frequency, *(curve(vectors, name) for name in
                                                     ("gate_drain", "gate_gate", "drain_drain", "drain_gate")))
        return parameters, current

    def divider(self):
        """Divider at the bench's trim pins, its tap free."""
        title = "PLAVR divider at the default trim code"
        body = "\n".join([
            self.top.group(DIVIDER_BLOCKS, self.levels, free=("fb",)),
            ".control",
            "set num_threads=1",
            "op",
            "write divider_op.raw v(fb)",
            "alter vport_vout acmag=1",
            AC_SWEEP,
            "write divider.raw v(fb) i(vport_vout)",
            ".endc",
        ])
        op, vectors = run_with_op(self.simulator, "divider", title, body, started=False)
        self.check_levels(op, ("fb",), LEVEL_TOLERANCE, "divider")
        frequency = sweep_frequencies(vectors, title)
        return blocks.divider(frequency, vector(vectors, "v(fb)"), vector(vectors, "i(vport_vout)"))

    def parameters(self):
        """Every model parameter and every fit check, from the block runs."""
        if self.levels is None:
            raise SimulationError("block runs need the regulator's operating point first")
        values, checks = {}, {}
        pass_values, current = self.pass_device()
        values.update(pass_values)
        values.update(self.divider())
        frequency, curves = self.forward()
        for part_values, part_checks in (
                blocks.amplifier(frequency, curves["fb_ea"], curves["vio_ea"]),
                blocks.gate(frequency, curves["fb_ea"], curves["fb_pgate"], curves["vio_ea"], curves["vio_pgate"],
                            values["cgs"]),
                blocks.reference_filter(frequency, curves["fb_pgate"], curves["vref_pgate"])):
            values.update(part_values)
            checks.update(part_checks)
        reference_values, reference_checks = self.reference(values["filter_pole_hz"])
        values.update(reference_values)
        checks.update(reference_checks)
        return PsrrParameters(**values), checks, current, (frequency, curves)
