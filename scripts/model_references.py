"""Block runs behind the error budget and the noise model"""
import os
import re
import sys
import weakref
from functools import cached_property
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "scripts"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from model import budget, noise  # noqa: E402
from model.trim import DEFAULT_CODE, HIGHEST_CODE, LOWEST_CODE  # noqa: E402
from model_blocks import WIRE_LOAD, subcircuits  # noqa: E402
from ngspice_run import SimulationError, Simulator, read_raw  # noqa: E402

TOP_LEVEL = ROOT / "cells" / "plavr.spice"

BANDGAP_MIN = 0.6

# With vout held, the reference blocks settle well inside 1 ms of their start
# (the same vref to 0.1 uV as after 3 ms at tt, ss_cold and ff_hot), so their
# starts are cut to that and cost a third of the whole regulator's.
BLOCK_START_TIME = 1e-3

# Temperatures of the block runs; the corner's own is added
REFERENCE_TEMPS = (-40.0, -10.0, 27.0, 55.0, 85.0)
SWEEP_TEMPS = (budget.TEMP_RANGE[0], budget.TRIM_TEMP, budget.TEMP_RANGE[1])

MISMATCH_SEEDS = tuple(range(1, 9))
NOISE_SWEEP = "dec 20 10 100k"

# Trim pins of the divider, trim0 the lowest bit
TRIM_BITS = range(4)

# Holds the error amplifier output at its running level through inn
SERVO_GAIN = 100

# Whole-regulator nets whose levels feed the block runs
LEVEL_NETS = ("vio", "vout", "ea", "gate", "vref", "vref_f", "fb", "va", "vb", "icopy", "tail", "buf", "pgate",
              "lag", "vpre", "preset", "enl", "enh")

# Block of each top-level instance in the noise runs
BLOCKS = {"xcore": "bandgap_core", "xbgamp": "bandgap_amp", "xfilter": "ref_filter", "xstartup": "startup",
          "xbias": "bias", "xamp": "error_amp", "xdivider": "divider"}
WIRING = "wiring"

# Per-device noise must add up to the total within this share
NOISE_SUM_TOLERANCE = 0.01

# Model libraries whose corner sections have mismatch twins
MOS_LIBRARIES = ("cornerMOSlv", "cornerMOShv")
REFERENCE_LIBRARIES = MOS_LIBRARIES + ("cornerHBT", "cornerRES")
SEED_OPTION = re.compile(r"^([ \t]*\.options?\b.*?\bseed\s*=\s*)(\S+)", re.IGNORECASE | re.MULTILINE)


# Corner and headers

def header_number(text, pattern, what):
    match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
    if not match:
        return None
    try:
        return float(match.group(1))
    except ValueError:
        raise SimulationError(f"header {what} {match.group(1)!r} is not a number") from None


def corner(header_path):
    """Supply and temperature of the corner, from the header or else signoff's environment."""
    text = Path(header_path).read_text()
    vdd = header_number(text, r"^\s*\.param\b.*?\bvdd\s*=\s*([^\s{}]+)", "vdd")
    temp = header_number(text, r"^\s*\.temp\s+(\S+)", "temperature")
    if vdd is None and os.environ.get("SIGNOFF_VDD"):
        vdd = float(os.environ["SIGNOFF_VDD"])
    if temp is None and os.environ.get("SIGNOFF_TEMP"):
        temp = float(os.environ["SIGNOFF_TEMP"])
    if vdd is None or temp is None:
        raise SimulationError(f"{header_path} gives no {'supply' if vdd is None else 'temperature'}")
    return vdd, temp


def mismatch_header(text, seed, libraries=MOS_LIBRARIES):
    """The header with the corner sections of the libraries swapped for their mismatch twins, at a fixed seed."""
    for library in libraries:
        section = re.compile(rf"^([ \t]*\.lib\s+\S*\b{library}\.lib\s+)(\w+?)(?:_mismatch)?[ \t]*$",
                             re.IGNORECASE | re.MULTILINE)
        text, count = section.subn(lambda match: f"{match.group(1)}{match.group(2)}_mismatch", text)
        if count == 0:
            raise SimulationError(f"header loads no {library} section to take mismatch from")
    text, count = SEED_OPTION.subn(lambda match: f"{match.group(1)}{seed}", text)
    if count == 0:
        text = text.rstrip("\n") + f"\n.option seed={seed}\n"
    return text


# Raw files

def one_value(vectors, name, what, kind=float):
    if name not in vectors:
        raise SimulationError(f"{what} lacks {name}")
    value = vectors[name]
    if value.size != 1:
        raise SimulationError(f"{what}: {name} holds {value.size} points, not one")
    value = complex(value[0]) if kind is complex else float(np.real(value[0]))
    if not np.isfinite(value):
        raise SimulationError(f"{what}: {name} is not finite")
    return value


def read_fresh(path):
    """Vectors of a raw file that this run wrote, or raise."""
    if not path.is_file():
        raise SimulationError(f"run wrote no {path.name}")
    return read_raw(path)


def device_totals(vectors):
    """Per-device noise densities of a noise plot, without their component parts."""
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        cuts = [match.start() for match in re.finditer("_", name)][1:]
        if not any(name[:cut] in names for cut in cuts):
            totals[name] = np.abs(vectors[name])
    return totals


def block_densities(vectors, what):
    """Output noise density of each block, from the per-device densities of a noise plot."""
    total = np.abs(vectors.get("onoise_spectrum", np.array([])))
    devices = device_totals(vectors)
    if not total.size or not devices:
        raise SimulationError(f"{what} holds no per-device noise")
    power = {}
    for name, density in devices.items():
        parts = name[len("onoise_"):].split(".")
        block = BLOCKS.get(parts[1], WIRING) if len(parts) > 2 else WIRING
        power[block] = power.get(block, 0) + density ** 2

    # The parts must add up to the total at every frequency
    summed = sum(power.values())
    if np.any(abs(summed - total ** 2) > NOISE_SUM_TOLERANCE * total ** 2):
        raise SimulationError(f"{what}: per-device noise does not add up to the total")
    return {block: np.sqrt(value) for block, value in power.items()}


def wire_loads(nets):
    """The top level's wire loads on these nets, returned to ground, under the block deck's net names."""
    instances = subcircuits(TOP_LEVEL.read_text())["plavr_open"][1]
    loads = {instance.nets[0]: instance for instance in instances if instance.cell == WIRE_LOAD}
    missing = sorted(set(nets) - set(loads))
    if missing:
        raise SimulationError(f"top level has no wire load on {', '.join(missing)}")
    return "\n".join(" ".join([loads[net].name, name, "0", WIRE_LOAD, *loads[net].parameters])
                     for net, name in nets.items())


def servo_offset(vectors, ea_level, what):
    """Offset inp - inn of the amplifier that the servo holds at its running output level."""
    ea = one_value(vectors, "v(ea)", what)
    if abs(ea - ea_level) > 0.01:
        raise SimulationError(f"{what}: servo left ea at {ea:.4f} V, not {ea_level:.4f} V")
    return one_value(vectors, "v(inp)", what) - one_value(vectors, "v(inn)", what)


def trim_bit(code, bit):
    return (code >> bit) & 1


def divider_ratio(vectors, what):
    vout = one_value(vectors, "v(vout)", what)
    if not vout > 0:
        raise SimulationError(f"{what}: vout is {vout:.4g} V")
    return one_value(vectors, "v(fb)", what) / vout


def noise_frequency(vectors, what):
    if "frequency" not in vectors:
        raise SimulationError(f"{what} lacks frequency")
    return np.real(vectors["frequency"])


# Runs

class BlockRuns:
    """The block runs of one corner, each made once when first needed."""

    def __init__(self, simulator, levels):
        self.simulator = simulator
        self.folder = Path(simulator.folder)
        self.vdd, self.temp = corner(simulator.header)
        self.top_level = "" if simulator.top_level else f".include {TOP_LEVEL}"

        # Take the running levels of the whole regulator at 10 mA from the caller's run
        missing = [net for net in LEVEL_NETS if net not in levels]
        if missing:
            raise SimulationError(f"running levels lack {', '.join(missing)}")
        self.levels = {net: float(levels[net]) for net in LEVEL_NETS}
        if not self.levels["vref"] > BANDGAP_MIN:
            raise SimulationError(f"bandgap current absent at the running point: vref = {self.levels['vref']:.4g} V")

    def clear(self, name):
        """Remove the raw files that an earlier run of a deck left."""
        for stale in self.folder.glob(f"{name}_*.raw"):
            stale.unlink()

    @cached_property
    def sweep_temps(self):
        return tuple(sorted(set(SWEEP_TEMPS) | {self.temp}))

    @cached_property
    def temps(self):
        return tuple(sorted(set(REFERENCE_TEMPS) | {self.temp}))

    def reference_body(self, control):
        levels = self.levels
        return f"""
vvout vout 0 dc {levels['vout']:.9g} ac 1
vvio vio 0 dc {self.vdd:g}

xcore vout gate va vb vref copy 0 bandgap_core
xbgamp vout va vb gate 0 bandgap_amp
xfilter vref vpre preset vref_f 0 ref_filter
xstartup vio vout va gate vpre lag tail buf preset pgate hold enl enh pr 0 startup
venl enl 0 dc {levels['enl']:.9g}
venh enh 0 dc {levels['enh']:.9g}

* copy current into the bias mirror, whose outputs sit at their running levels
vcopy copy icopy dc 0
xbias vio icopy tail buf 0 bias
vtail tail 0 dc {levels['tail']:.9g}
vbuf buf 0 dc {levels['buf']:.9g}
vlag lag 0 dc {levels['lag']:.9g}
vpgate pgate 0 dc {levels['pgate']:.9g}

* wire loads as in the top level
{wire_loads({net: net for net in ("gate", "va", "vref", "vref_f", "icopy", "vpre", "preset")})}

.control
set num_threads=1
{control}
.endc
"""

    @staticmethod
    def running_vref(vectors, what):
        vref = one_value(vectors, "v(vref)", what)
        if not vref > BANDGAP_MIN:
            raise SimulationError(f"bandgap current absent in the {what}: vref = {vref:.4g} V")
        return vref

    @cached_property
    def reference(self):
        """Reference with its amplifier, filter and start-up from vout: noise at the corner, level at each temperature.

        Every temperature is a run of its own from its own start, so a stalled
        start is taken again for that temperature alone.
        """
        print(f"model: reference noise, then its level at {len(self.temps)} temperatures", flush=True)
        control = f"{{start}}\nnoise v(vref_f) vvout {NOISE_SWEEP} 1\nsetplot noise1\nwrite reference_noise.raw"
        # KLU, the configurations' solver, breaks .noise
        body = ".options sparse\n" + self.reference_body(control)
        log, vectors = self.simulator.run_started("reference_noise", "Reference noise", body,
                                                  raw="reference_noise.raw", start_time=BLOCK_START_TIME)
        result = {"frequency": noise_frequency(vectors, "reference noise"),
                  "noise": block_densities(vectors, "reference noise"), "drift": {}}

        for temp in self.temps:
            name = f"reference_{temp:+g}C"
            what = f"reference at {temp:g} C"
            control = f"option temp={temp:g}\n{{start}}\nop\nwrite {name}.raw v(vref) i(vcopy)"
            log, vectors = self.simulator.run_started(name, f"Reference at {temp:g} C", self.reference_body(control),
                                                      raw=f"{name}.raw", start_time=BLOCK_START_TIME)
            vref = self.running_vref(vectors, what)
            copy = one_value(vectors, "i(vcopy)", what)
            if not copy > 0:
                raise SimulationError(f"no copy current in the {what}")
            result["drift"][temp] = {"vref": vref, "copy": copy}
        return result

    @cached_property
    def reference_samples(self):
        """Reference levels over the sweep temperatures for each mismatch seed, every library with its mismatch."""
        print(f"model: reference at {len(MISMATCH_SEEDS)} mismatch seeds", flush=True)
        header = Path(self.simulator.header).read_text()
        samples = []
        for seed in MISMATCH_SEEDS:
            name = f"reference_seed{seed}"
            header_path = self.folder / f"{name}_header.spice"
            header_path.write_text(mismatch_header(header, seed, REFERENCE_LIBRARIES))
            simulator = Simulator(header_path, self.simulator.netlist, self.folder, self.simulator.top_level)
            points = "\n".join(f"option temp={temp:g}\nop\nwrite {name}_{index}.raw v(vref)"
                               for index, temp in enumerate(self.sweep_temps))
            self.clear(name)
            simulator.run_started(name, f"Reference, seed {seed}", self.reference_body(f"{{start}}\n{points}"),
                                  start_time=BLOCK_START_TIME)
            samples.append({temp: self.running_vref(read_fresh(self.folder / f"{name}_{index}.raw"),
                                                    f"reference at {temp:g} C, seed {seed}")
                            for index, temp in enumerate(self.sweep_temps)})
        return samples

    def amplifier_body(self, with_noise):
        levels, drift = self.levels, self.reference["drift"]
        points = "\n".join(
            f"option temp={temp:g}\nalter ibias = {drift[temp]['copy']:.9g}\nop\n"
            f"write {{name}}_{index}.raw v(inp) v(inn) v(ea)"
            for index, temp in enumerate(self.sweep_temps))
        analysis = f"noise v(ea) vinp {NOISE_SWEEP} 1\nsetplot noise1\nwrite {{name}}_noise.raw\n" if with_noise else ""
        return f"""
* KLU, the configurations' solver, breaks .noise
.options sparse

vvio vio 0 dc {self.vdd:g}

* bias mirror fed with the core's copy current
ibias 0 icopy dc {drift[self.temp]['copy']:.9g}
xbias vio icopy tail buf 0 bias
vbuf buf 0 dc {levels['buf']:.9g}

xamp vio inp inn tail ea lag enh 0 error_amp
venh enh 0 dc {levels['enh']:.9g}
vinp inp 0 dc {levels['vref_f']:.9g} ac 1

* The DC servo on inn holds ea at its running level. Its inductor and
* capacitor open it above a millihertz, so the noise run sees the open amplifier.
bservo drive 0 v = {levels['vref_f']:.9g} + {SERVO_GAIN:g} * ({levels['ea']:.9g} - v(ea))
lservo drive inn 1g
cservo inn 0 1

* wire loads as in the top level
{wire_loads({"ea": "ea", "tail": "tail", "vref_f": "inp", "fb": "inn"})}

.control
set num_threads=1
{analysis}{points}
.endc
"""

    def amplifier_points(self, name, what):
        return {temp: servo_offset(read_fresh(self.folder / f"{name}_{index}.raw"), self.levels["ea"],
                                   f"{what} at {temp:g} C")
                for index, temp in enumerate(self.sweep_temps)}

    @cached_property
    def amplifier(self):
        """Error amplifier offset at the sweep temperatures, nominal and per mismatch seed, and its noise."""
        print(f"model: error amplifier offset and noise, then {len(MISMATCH_SEEDS)} mismatch seeds", flush=True)
        self.clear("amp")
        body = self.amplifier_body(True).replace("{name}", "amp")
        self.simulator.run("amp", "Error amplifier offset and noise", body)
        offset = self.amplifier_points("amp", "error amplifier")
        vectors = read_fresh(self.folder / "amp_noise.raw")
        frequency = noise_frequency(vectors, "error amplifier noise")

        # Refer each block's noise at ea to the input
        if "onoise_spectrum" not in vectors or "inoise_spectrum" not in vectors:
            raise SimulationError("error amplifier noise lacks its output or input spectrum")
        output, referred = np.abs(vectors["onoise_spectrum"]), np.abs(vectors["inoise_spectrum"])
        if np.any(output <= 0):
            raise SimulationError("error amplifier noise has a zero output spectrum")
        densities = {block: density * referred / output
                     for block, density in block_densities(vectors, "error amplifier noise").items()}

        # Mismatch seeds
        header = Path(self.simulator.header).read_text()
        samples = []
        for seed in MISMATCH_SEEDS:
            name = f"amp_seed{seed}"
            header_path = self.folder / f"{name}_header.spice"
            header_path.write_text(mismatch_header(header, seed))
            simulator = Simulator(header_path, self.simulator.netlist, self.folder, self.simulator.top_level)
            self.clear(name)
            body = self.amplifier_body(False).replace("{name}", name)
            simulator.run(name, f"Error amplifier offset, seed {seed}", body)
            samples.append(self.amplifier_points(name, f"error amplifier, seed {seed}"))
        return {"offset": offset, "samples": samples, "frequency": frequency, "noise": densities}

    @cached_property
    def divider(self):
        """Divider ratio at code 8 over the sweep temperatures and at every code at the corner, and its noise at fb."""
        vout = self.levels["vout"]
        codes = range(LOWEST_CODE, HIGHEST_CODE + 1)
        print(f"model: divider at code {DEFAULT_CODE} over {len(self.sweep_temps)} temperatures, "
              f"then at {len(codes)} codes", flush=True)
        points = [f"option temp={temp:g}\nop\nwrite divider_temp_{index}.raw v(fb) v(vout)"
                  for index, temp in enumerate(self.sweep_temps)]
        points.append(f"option temp={self.temp:g}")
        for code in codes:
            points += [f"alter vtrim{bit} = {vout if trim_bit(code, bit) else 0:.9g}" for bit in TRIM_BITS]
            points.append(f"op\nwrite divider_code_{code}.raw v(fb) v(vout)")
        pins = "\n".join(f"vtrim{bit} trim{bit} 0 dc {vout if trim_bit(DEFAULT_CODE, bit) else 0:.9g}"
                         for bit in TRIM_BITS)
        trim_nets = " ".join(f"trim{bit}" for bit in TRIM_BITS)
        body = f"""
* KLU, the configurations' solver, breaks .noise
.options sparse

vvout vout 0 dc {vout:.9g} ac 1

* code {DEFAULT_CODE}
{pins}

xdivider vout {trim_nets} fb 0 divider
{wire_loads({"fb": "fb"})}

.control
set num_threads=1
noise v(fb) vvout {NOISE_SWEEP}
setplot noise1
write divider_noise.raw
{chr(10).join(points)}
.endc
"""
        self.clear("divider")
        self.simulator.run("divider", "Divider ratio and noise", body)
        ratio = {temp: divider_ratio(read_fresh(self.folder / f"divider_temp_{index}.raw"),
                                     f"divider at code {DEFAULT_CODE}, {temp:g} C")
                 for index, temp in enumerate(self.sweep_temps)}
        code_ratio = {code: divider_ratio(read_fresh(self.folder / f"divider_code_{code}.raw"),
                                          f"divider at code {code}, {self.temp:g} C")
                      for code in codes}
        vectors = read_fresh(self.folder / "divider_noise.raw")
        density = np.abs(vectors.get("onoise_spectrum", np.array([])))
        if not density.size:
            raise SimulationError("divider noise lacks its spectrum")
        return {"ratio": ratio, "code_ratio": code_ratio, "frequency": noise_frequency(vectors, "divider noise"),
                "noise": density}

    def noise_inputs(self):
        """Density of each block at the loop input (V/rtHz), on one frequency grid."""
        runs = ((self.reference["frequency"], self.reference["noise"]),
                (self.amplifier["frequency"], self.amplifier["noise"]),
                (self.divider["frequency"], {"divider": self.divider["noise"]}))
        frequency = runs[0][0]
        power = {}
        for grid, densities in runs:
            if grid.shape != frequency.shape or not np.allclose(grid, frequency, rtol=1e-9):
                raise SimulationError("noise runs were taken on different frequency grids")
            for block, density in densities.items():
                power[block] = power.get(block, 0) + density ** 2
        return frequency, {block: np.sqrt(value) for block, value in power.items()}


_runs = weakref.WeakKeyDictionary()


def block_runs(simulator, levels):
    if simulator not in _runs:
        _runs[simulator] = BlockRuns(simulator, levels)
    return _runs[simulator]


# Figures for the command bench

def reference_figures(simulator, levels, psrr_dc_db, load_vout):
    """Error budget after a 27 C trim, with the block figures behind it.

    levels are the whole regulator's net levels at 10 mA. Line regulation
    comes from the PSRR model's DC rejection, load regulation from the
    regulator's vout at each load (load_vout, {amperes: volts}).
    """
    runs = block_runs(simulator, levels)
    levels, drift = runs.levels, runs.reference["drift"]
    amplifier, divider = runs.amplifier, runs.divider

    vref = {temp: point["vref"] for temp, point in drift.items()}
    terms = budget.error_budget(
        vref=vref, vref_samples=runs.reference_samples,
        offset=amplifier["offset"], offset_samples=amplifier["samples"], vref_f=levels["vref_f"],
        ratio=divider["ratio"], code_ratio=divider["code_ratio"], psrr_dc_db=psrr_dc_db, load_vout=load_vout)

    # Write the budget for the datasheet
    lines = ["# term, percent"] + [f"{budget.TERMS[name]}, {value:.5f}" for name, value in terms.items()]
    lines.append(f"Worst case, {budget.worst_case_pct(terms):.5f}")
    (Path(simulator.folder) / "error_budget.txt").write_text("\n".join(lines) + "\n")

    offsets_at_corner = [sample[runs.temp] for sample in amplifier["samples"]]
    vrefs_at_corner = [sample[runs.temp] for sample in runs.reference_samples]
    values = list(vref.values())
    steps = budget.trim_steps(divider["code_ratio"]).values()
    figures = {
        "model_budget_pct": budget.worst_case_pct(terms),
        "model_budget_rss_pct": budget.root_sum_square_pct(terms),
        **{f"model_budget_{name}_pct": value for name, value in terms.items()},
        "model_vref_v": drift[runs.temp]["vref"],
        "model_vref_box_ppm": (max(values) - min(values)) / np.mean(values) / (max(vref) - min(vref)) * 1e6,
        "model_vref_sigma_mv": float(np.std(vrefs_at_corner, ddof=1)) * 1e3,
        "model_amp_offset_mv": amplifier["offset"][runs.temp] * 1e3,
        "model_amp_offset_sigma_mv": float(np.std(offsets_at_corner, ddof=1)) * 1e3,
        "model_divider_ratio": divider["ratio"][runs.temp],
        "model_trim_step_min_pct": min(steps) * 100,
        "model_trim_step_max_pct": max(steps) * 100,
        **{f"model_vout_{load * 1e3:g}ma_v": value for load, value in sorted(load_vout.items())},
    }
    return figures


def loop_input_gain(psrr_parameters):
    """vout / vref_f as a callable of frequency, from the PSRR half's parameters."""
    if "closed_loop_vref_gain" in psrr_parameters:
        return psrr_parameters["closed_loop_vref_gain"]
    return noise.closed_loop_gain(psrr_parameters["beta"], psrr_parameters["loop_gain"])


def noise_figures(simulator, levels, psrr_parameters):
    """Integrated output noise, 10 Hz to 100 kHz, and each block's share, the largest first."""
    runs = block_runs(simulator, levels)
    frequency, inputs = runs.noise_inputs()
    total, contributors, density = noise.output_noise(frequency, inputs, loop_input_gain(psrr_parameters))

    # Write the density for the datasheet
    lines = ["# frequency_hz model_nv_rthz"]
    lines += [f"{each:.6g} {value * 1e9:.6g}" for each, value in zip(frequency, density)]
    (Path(simulator.folder) / "noise_density.txt").write_text("\n".join(lines) + "\n")

    figures = {"model_noise_uvrms": total * 1e6}
    figures.update({f"model_noise_{name}_uvrms": rms * 1e6 for name, rms in contributors})
    return figures
