"""ragtempsense conversion model."""

import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.linalg
import scipy.stats

from ragtempsense import backend, dacweights

TEMPERATURES_C = tuple(range(0, 101, 5))
MISMATCH_TEMPERATURES_C = (0, 35, 100)
TRIM_TEMPERATURE_C = 35
CORE_SAMPLES = 30
COMPARATOR_SAMPLES = 10
CORE_SEED = 101
COMPARATOR_SEED = 201
CAPACITOR_SEED = 301
CHIP_SEED = 401
CHIPS = 1000
TRIM_CONVERSIONS = 16
PAIR_TRIM_CONVERSIONS = 8
BUDGET_TEMPERATURES_C = (0, 100)

# Seeds of one draw are this far apart, so two values of SIGNOFF_SEED never share a sample,
# and the offset wraps to keep ngspice's seed inside a 32-bit integer.
SEED_STRIDE = 1000
SEED_WRAP = 2_000_000

KELVIN = 273.15
BOLTZMANN = 1.380649e-23

# split array in unit capacitors, bits 9 to 5 on TOP and 4 to 0 behind the bridge
C_IN_UNITS = 192
MSB_UNITS = (16, 8, 4, 2, 1)
LSB_UNITS = (16, 8, 4, 2, 1)
BRIDGE_UNITS = 1
BITS = 10
NOMINAL_WEIGHTS = np.array(list(MSB_UNITS)
                           + [u * BRIDGE_UNITS / (BRIDGE_UNITS + sum(LSB_UNITS))
                              for u in LSB_UNITS])

IPTAT_RANGE_UA = (0.5, 2.0)
FAILED_FIGURE = 999.0

# offset search at the VEB2 source
# The first sample of each mode is searched within 0.25 mV of zero in five steps, and every
# later one within 0.125 mV of the first in four, both to 16 uV. A sample whose DEC never turned
# is checked at that edge, and one beyond it is searched again within 1 mV in seven steps.
OFFSET_SPAN = 0.25e-3
OFFSET_STEPS = 5
OFFSET_NEAR_SPAN = 0.125e-3
OFFSET_NEAR_STEPS = 4
OFFSET_WIDE_SPAN = 1e-3
OFFSET_WIDE_STEPS = 7

# the kit's process spread of the pnp's global variables (models_global.spice)
RDP_SIGMA = 0.0375
NW_RS_SIGMA = 0.12

CAPACITOR_UNITS = 200
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
IPTAT = Path("benches/iptat.inc")
COMPARATOR_BENCH = Path("benches/comparator_offset.sp")
NOISE_BENCH = Path("benches/noise.sp")
IPTAT_LET = "let iptat_ua = 1e6 * v(xcore.ptat) * abs(i(viptat_replica)) / v(iptat_replica)"


class SimulationError(RuntimeError):
    pass


# seeds

def seed_offset(environment=None):
    """The draw that SIGNOFF_SEED asks for, as a non-negative integer.

    signoff sets the variable for every command and leaves it empty on a run that is not
    a mismatch sample, which is the model's own draw 0.
    """
    environment = os.environ if environment is None else environment
    if "SIGNOFF_SEED" not in environment:
        raise ValueError("SIGNOFF_SEED is not set; run the model through signoff")
    text = environment["SIGNOFF_SEED"].strip()
    if not text:
        return 0
    try:
        value = int(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_SEED {text!r} is not an integer") from None
    if value < 0:
        raise ValueError(f"SIGNOFF_SEED {value} is negative")
    return value


@dataclass(frozen=True)
class Seeds:
    offset: int = 0

    def shifted(self, base):
        return base + SEED_STRIDE * (self.offset % SEED_WRAP)

    @property
    def core(self):
        first = self.shifted(CORE_SEED)
        return tuple(range(first, first + CORE_SAMPLES))

    @property
    def comparator(self):
        first = self.shifted(COMPARATOR_SEED)
        return tuple(range(first, first + COMPARATOR_SAMPLES))

    @property
    def capacitor(self):
        return self.shifted(CAPACITOR_SEED)

    @property
    def chip(self):
        return self.shifted(CHIP_SEED)

    def describe(self):
        return (f"seed offset {self.offset}: core {self.core[0]} to {self.core[-1]}, "
                f"comparator {self.comparator[0]} to {self.comparator[-1]}, "
                f"capacitors {self.capacitor}, chips {self.chip}")


# result lines

def parse_results(text, names):
    """Read the "result_NAME = VALUE" lines of a run; every name must appear once."""
    values = {}
    for line in text.splitlines():
        if not line.startswith("result_"):
            continue
        words = line.split()
        try:
            if len(words) != 3 or words[1] != "=":
                raise ValueError
            value = float(words[2])
            if not math.isfinite(value):
                raise ValueError
        except ValueError:
            raise ValueError(f"unreadable result line: {line!r}") from None
        name = words[0][len("result_"):]
        if name in values:
            raise ValueError(f"result {name} printed twice")
        values[name] = value
    for name in names:
        if name not in values:
            raise ValueError(f"no result for {name}")
    return values


def echo(name, expression):
    """Control lines that print one result to twelve digits."""
    return [f"let result_{name} = {expression}", f"print result_{name}"]


# curves over temperature

def curve_basis(kelvin):
    """A constant, a PTAT and a T*ln T term."""
    kelvin = np.asarray(kelvin, dtype=float)
    return np.stack([np.ones_like(kelvin), kelvin, kelvin * np.log(kelvin)], axis=-1)


def fit_curve(kelvin, values):
    """Coefficients of the constant, PTAT and T*ln T terms, least squares over the last axis."""
    basis = curve_basis(kelvin)
    values = np.asarray(values, dtype=float)
    if basis.shape[0] < 3:
        raise ValueError("a curve needs at least three temperatures")
    if not np.all(np.isfinite(values)):
        raise ValueError("a curve value is not a number")

    # scale the columns so the solve is well conditioned
    scale = np.abs(basis).max(axis=0)
    flat = values.reshape(-1, basis.shape[0]).T
    solution, *_ = scipy.linalg.lstsq(basis / scale, flat)
    return (solution.T / scale).reshape(values.shape[:-1] + (3,))


def evaluate_curve(coefficients, kelvin):
    return np.asarray(coefficients) @ curve_basis(kelvin).T


# successive approximation

def sar_code(dveb, vref, weights=NOMINAL_WEIGHTS, c_in=C_IN_UNITS, c_top=None, v_os=0.0,
             frozen_noise=0.0, decision_noise=0.0):
    """Code of a conversion, each bit decided on the charge balance.

    Bit i is kept when c_in*(dveb + n) >= (sum of kept weights)*vref + c_top*v_os, with n the
    conversion's frozen noise plus the noise of that decision. Capacitances are in unit
    capacitors, voltages in volts. v_os is referred to TOP with the sign of the architecture,
    so a positive v_os lowers the code. weights end in an axis of ten, bit 9 first, and
    decision_noise may end in one too.
    """
    dveb = np.asarray(dveb, dtype=float)
    vref = np.asarray(vref, dtype=float)
    weights = np.asarray(weights, dtype=float)
    decision_noise = np.asarray(decision_noise, dtype=float)
    if weights.shape[-1] != BITS:
        raise ValueError("weights must end in an axis of ten bits")
    if np.any(v_os != 0) and c_top is None:
        raise ValueError("a comparator offset needs the capacitance on TOP")
    for name, value in (("dveb", dveb), ("vref", vref), ("weights", weights),
                        ("c_in", c_in), ("v_os", v_os), ("frozen_noise", frozen_noise),
                        ("decision_noise", decision_noise)):
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{name} is not a number")
    if np.any(vref <= 0):
        raise ValueError("vref must be positive")
    if decision_noise.ndim == 0 or decision_noise.shape[-1] != BITS:
        decision_noise = decision_noise[..., np.newaxis] * np.ones(BITS)

    threshold = 0.0 if c_top is None else np.asarray(c_top) * np.asarray(v_os)
    signal = np.asarray(c_in) * (dveb + frozen_noise)
    kept = np.zeros(np.broadcast_shapes(signal.shape, vref.shape, weights.shape[:-1],
                                        np.shape(threshold)))
    code = np.zeros(kept.shape, dtype=np.int64)
    for index in range(BITS):
        trial = kept + weights[..., index] * vref
        keep = signal + np.asarray(c_in) * decision_noise[..., index] >= trial + threshold
        kept = np.where(keep, trial, kept)
        code = code + keep * (1 << (BITS - 1 - index))
    return code


def nominal_code(veb1, veb2, vref=None, comparator_offset=0.0, weights=NOMINAL_WEIGHTS,
                 c_in=C_IN_UNITS):
    """Code of a chip without mismatch or noise.

    vref is the buffer output (V_EB2 when not given). comparator_offset is an offset as
    the offset search finds it at the VEB2 source, in volts; it adds to dV_EB. weights, bit 9
    first, and c_in are in units, as a DAC netlist gives them.
    """
    veb1 = np.asarray(veb1, dtype=float)
    veb2 = np.asarray(veb2, dtype=float)
    vref = veb2 if vref is None else np.asarray(vref, dtype=float)
    code = sar_code(veb1 - veb2, vref, weights=weights, c_in=c_in, c_top=c_in,
                    v_os=-np.asarray(comparator_offset))
    return int(code) if code.ndim == 0 else code


# simulations

class Simulator:
    """Writes decks around the corner's header and netlist and runs ngspice on them."""

    def __init__(self, header, netlist, workdir, vdd, log=print):
        self.header_text = Path(header).read_text()
        self.netlist = Path(netlist).resolve()
        self.workdir = Path(workdir).resolve()
        self.vdd = float(vdd)
        self.log = log
        self.runs = 0
        for pattern, what in ((r"^\.temp\s", "a .temp line"),
                              (r"^\.option\s+seed=", "an .option seed line"),
                              (r"^\.param\s+MC_MM_SWITCH=", "the mismatch switch")):
            if not re.search(pattern, self.header_text, re.MULTILINE | re.IGNORECASE):
                raise ValueError(f"the corner header has no {what}")

    def header(self, name, temperature_c=None, seed=None, spread=None):
        """A copy of the header at another temperature, with mismatch, or with process spread.

        seed turns the kit's mismatch on with that seed. spread = (variable, factor) scales the
        corner value of one process variable in a copy of the kit's parameter file.
        """
        text = self.header_text
        if temperature_c is not None:
            text = re.sub(r"^\.temp\s.*$", f".temp {temperature_c}", text,
                          flags=re.MULTILINE | re.IGNORECASE)
        # A header of a signoff mismatch sample has mismatch on, so a nominal run turns it off.
        if seed is not None:
            text = re.sub(r"^\.option\s+seed=\S+", f".option seed={seed}", text,
                          flags=re.MULTILINE | re.IGNORECASE)
        text = re.sub(r"^\.param\s+MC_MM_SWITCH=\S+",
                      f".param MC_MM_SWITCH={0 if seed is None else 1}", text,
                      flags=re.MULTILINE | re.IGNORECASE)
        if spread is not None:
            text = self.spread_header(text, name, *spread)
        path = self.workdir / f"header_{name}.spice"
        path.write_text(text)
        return path

    def spread_header(self, text, name, variable, factor):
        # The kit evaluates these variables once, in its parameter files, and a later .param
        # of the same name does not reach the pnp, so the file itself is copied and scaled.
        files = {"sw_rdp": "parameters_res_", "sw_nw_rs_mult": "parameters_fet_"}
        match = re.search(rf"^\.include\s+(\S*{files[variable]}\w+\.spice)\s*$", text,
                          re.MULTILINE)
        if not match:
            raise ValueError(f"the corner header includes no {files[variable]}*.spice")
        original = Path(match.group(1)).read_text()
        scaled, count = re.subn(rf"^(\.param\s+{variable}\s*=\s*)\{{([^}}]*)\}}",
                                rf"\1{{(\2)*{factor!r}}}", original, flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"{variable} is not defined once in {match.group(1)}")
        copy = self.workdir / f"parameters_{name}.spice"
        copy.write_text(scaled)
        return text[:match.start(1)] + str(copy) + text[match.end(1):]

    def run(self, name, deck, names):
        path = self.workdir / f"{name}.sp"
        path.write_text(deck)
        self.runs += 1
        try:
            result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True,
                                    text=True, cwd=self.workdir, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise SimulationError(f"{name}: ngspice did not run: {error}") from None
        output = result.stdout + result.stderr
        (self.workdir / f"{name}.log").write_text(output)
        if result.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {result.returncode}, "
                                  f"see {name}.log")
        for line in output.splitlines():
            if re.search(r"\berror\b|timestep too small", line, re.IGNORECASE):
                raise SimulationError(f"{name}: {line.strip()}")
        try:
            return parse_results(result.stdout, names)
        except ValueError as error:
            raise SimulationError(f"{name}: {error}") from None


def core_deck(header, netlist, vdd, swap=False):
    """The core with the buffer on its IBUF and V_EB2, both modes at one operating point.

    With swap, the core is read again at SWAP = 1 in the same run, so with the same mismatch.
    """
    lines = ["* ragtempsense core and buffer at one temperature",
             f".include {header}",
             f".include {netlist}",
             f".include {IPTAT.resolve()}",
             "Vsupply vdd 0 {vdd}",
             "Xcore vdd 0 veb1 veb2 ibuf ibcmp swap ragtempsense_core",
             "Xbuffer vdd 0 veb2 vref vref ibuf lp ragtempsense_buffer",
             "Xcmpbias ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 "
             "pd=8.58 ps=8.58",
             # LP is a static level in an operating point, so it comes through a resistor
             # and not through a kit buffer, whose library triples the time of a run.
             "Vlp lp_source 0 0",
             "Rlp lp_source lp 1k",
             "Vswap swap_source 0 0",
             "Rswap swap_source swap 1k",
             # Source stepping finds this operating point in half the time of gmin stepping,
             # within a microvolt of it.
             ".options gminsteps=0",
             ".control",
             "set num_threads=1",
             "set numdgt=12",
             "op",
             IPTAT_LET]
    lines += echo("veb1", "v(veb1)")
    lines += echo("veb2", "v(veb2)")
    lines += echo("vref_fast", "v(vref)")
    lines += echo("iptat_ua", "iptat_ua")
    if swap:
        lines += [f"alter vswap dc = {vdd!r}", "op", IPTAT_LET]
        lines += echo("veb1_swap", "v(veb1)")
        lines += echo("veb2_swap", "v(veb2)")
        lines += echo("iptat_swap_ua", "iptat_ua")
        lines += ["alter vswap dc = 0"]
    lines += [f"alter vlp dc = {vdd!r}", "op"]
    lines += echo("vref_lowpower", "v(vref)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


CORE_RESULTS = ("veb1", "veb2", "vref_fast", "vref_lowpower", "iptat_ua")
SWAP_RESULTS = ("veb1_swap", "veb2_swap", "iptat_swap_ua")


def run_core(simulator, name, temperatures_c, seed=None, spread=None, swap=False):
    """V_EB1, V_EB2, the buffer outputs and I_P, one run a temperature, as arrays.

    With swap, veb1_swap and veb2_swap hold the same run at SWAP = 1.
    """
    names = CORE_RESULTS + (SWAP_RESULTS if swap else ())
    rows = []
    for temperature in temperatures_c:
        run_name = f"{name}_{temperature}c"
        header = simulator.header(run_name, temperature_c=temperature, seed=seed, spread=spread)
        rows.append(simulator.run(run_name,
                                  core_deck(header, simulator.netlist, simulator.vdd, swap),
                                  names))
    return {key: np.array([row[key] for row in rows]) for key in names}


def core_sweep(header, netlist, workdir, temperatures_c=TEMPERATURES_C, vdd=None):
    """The nominal core at a corner over a list of temperatures.

    header and netlist are the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Returns arrays
    of temperature_c, veb1, veb2 (V), vref_fast, vref_lowpower (V) and iptat_ua.
    """
    vdd = float(os.environ["SIGNOFF_VDD"] if vdd is None else vdd)
    simulator = Simulator(header, netlist, workdir, vdd)
    sweep = run_core(simulator, "core_sweep", temperatures_c)
    sweep["temperature_c"] = np.array(temperatures_c, dtype=float)
    return sweep


def bench_circuit(path, lpmode, includes):
    """A bench's title and circuit, up to its .control, with the model's includes."""
    lines = Path(path).read_text().splitlines()
    if ".control" not in lines:
        raise ValueError(f"{path} has no .control section")
    circuit = lines[1:lines.index(".control")]
    count = 0
    for number, line in enumerate(circuit):
        if line.strip() == ".include iptat.inc":
            circuit[number] = f".include {IPTAT.resolve()}"
        if line.strip().startswith(".param lpmode="):
            circuit[number] = f".param lpmode={lpmode}"
            count += 1
    if count != 1:
        raise ValueError(f"{path} sets lpmode {count} times")
    return [lines[0]] + [f".include {item}" for item in includes] + circuit


def comparator_deck(includes, lpmode, center=0.0, span=OFFSET_SPAN, steps=OFFSET_STEPS):
    """The offset bench's circuit and sequence with a bisection about center.

    Vectors that the loop changes are made before the first transient, in the constant plot,
    because a vector first made after a transient stays behind in that transient's plot.
    """
    lines = bench_circuit(COMPARATOR_BENCH, lpmode, includes)
    lines += [".control",
              "set num_threads=1",
              "set numdgt=12",
              "save dec v(xcore.ptat) v(iptat_replica) i(viptat_replica)",
              "let t_stop = 4*period - 5n",
              "let t_decide = 4*period - 10n",
              "let t_step = period/50",
              'set t_stop = "$&t_stop"',
              'set t_decide = "$&t_decide"',
              'set t_step = "$&t_step"',
              f"let center = {center!r}",
              f"let low = {center - span!r}",
              f"let high = {center + span!r}",
              f"let steps = {steps}",
              "let step = 0",
              "let stage = 1",
              "let raised = 0",
              "let lowered = 0",
              "let inside = 1",
              "let edge = 0",
              "let beyond = 0",
              "let transients = 0",
              "while step lt steps",
              "  let middle = (low + high)/2",
              "  let level = veb1_level + middle",
              "  alter vveb2 dc = $&level",
              "  tran $t_step $t_stop",
              "  let transients = transients + 1",
              "  meas tran dec_middle find v(dec) at=$t_decide",
              "  if dec_middle gt supply/2",
              "    let low = middle",
              "    let raised = 1",
              "  else",
              "    let high = middle",
              "    let lowered = 1",
              "  end",
              "  let step = step + 1",
              "",
              "  * check an edge that no step moved, and search again wide past it",
              "  if (step eq steps) and ((raised eq 0) or (lowered eq 0))",
              "    if stage eq 2",
              "      let inside = 0",
              "    else",
              "      let edge = low",
              "      if lowered eq 0",
              "        let edge = high",
              "      end",
              "      let level = veb1_level + edge",
              "      alter vveb2 dc = $&level",
              "      tran $t_step $t_stop",
              "      let transients = transients + 1",
              "      meas tran dec_edge find v(dec) at=$t_decide",
              "      let beyond = ((edge lt center) and (dec_edge lt supply/2))"
              " or ((edge gt center) and (dec_edge gt supply/2))",
              "      if beyond",
              f"        let low = {-OFFSET_WIDE_SPAN!r}",
              f"        let high = {OFFSET_WIDE_SPAN!r}",
              f"        let steps = {OFFSET_WIDE_STEPS}",
              "        let step = 0",
              "        let stage = 2",
              "        let raised = 0",
              "        let lowered = 0",
              "      end",
              "    end",
              "  end",
              "end",
              IPTAT_LET]
    lines += echo("offset_v", "(low + high)/2")
    lines += echo("inside", "inside")
    lines += echo("transients", "transients")
    lines += echo("iptat_ua", "iptat_ua[length(iptat_ua)-1]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(includes, lpmode):
    """The noise bench's circuit: gain to TOP and preamp noise referred to TOP."""
    lines = bench_circuit(NOISE_BENCH, lpmode, includes)
    lines += [".control",
              "set num_threads=1",
              "set numdgt=12",
              "set sqrnoise",
              "op",
              IPTAT_LET,
              'set iptat_ua = "$&iptat_ua"',
              "ac dec 20 10k 1g",
              "let stage2 = v(xcmp.out2p) - v(xcmp.out2n)",
              "let gain_total = mag(stage2)/mag(v(top) - v(inn))",
              "let gain_top = mag(v(top))/mag(v(veb2_source))",
              "meas ac gain12 find gain_total at=100k",
              "meas ac top_gain find gain_top at=100k",
              'set gain12 = "$&gain12"',
              'set top_gain = "$&top_gain"',
              "noise v(xcmp.out2p,xcmp.out2n) Vveb2 dec 20 10k 1g",
              "setplot noise2"]
    lines += echo("noise_top_v", "sqrt(onoise_total)/$gain12")
    lines += echo("top_gain", "$top_gain")
    lines += echo("iptat_ua", "$iptat_ua")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitor_deck(header):
    """Unit capacitors of the dac, each read by its AC current at 1 MHz."""
    lines = ["* ragtempsense unit capacitor mismatch", f".include {header}",
             "Vdrive drive 0 dc 0 ac 1"]
    for index in range(CAPACITOR_UNITS):
        lines.append(f"Xunit{index} drive sense{index} sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5")
        lines.append(f"Vsense{index} sense{index} 0 0")
    lines += [".control", "set num_threads=1", "set numdgt=12", "ac lin 1 1meg 1meg"]
    for index in range(CAPACITOR_UNITS):
        lines += echo(f"unit{index}", f"mag(i(vsense{index}))/(2*pi*1e6)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# block parameters

# core mismatch curves, three terms each; odd means odd in SWAP
CURVES = ("dveb_even", "veb2_even", "buffer_fast", "buffer_lowpower", "dveb_odd", "veb2_odd")
SOURCE_CURVES = {"mirror": ("dveb_odd", "veb2_odd"),
                 "core": ("dveb_even", "veb2_even"),
                 "buffer": ("buffer_fast", "buffer_lowpower")}
SOURCES = ("mirror", "core", "process", "buffer", "comparator", "capacitors")


def curve_columns(names):
    return [3 * CURVES.index(name) + term for name in names for term in range(3)]


@dataclass
class Parameters:
    temperature_c: np.ndarray      # sweep temperatures
    veb1: np.ndarray               # nominal V_EB1 over the sweep
    veb2: np.ndarray               # nominal V_EB2
    buffer_offset: dict            # nominal VREF - V_EB2 by mode, over the sweep
    core_coefficients: np.ndarray  # samples by 18, the curves of CURVES
    process_coefficients: np.ndarray  # 2 variables by 6: V_EB1 and V_EB2 change at one sigma
    comparator_threshold: np.ndarray  # samples by 2 modes, at TOP
    unit_capacitance: float        # F
    unit_sigma: float              # relative
    top_gain: float                # VEB2 step to TOP, C_in/C_TOP
    preamp_noise: dict             # rms at TOP by mode
    iptat_ua: np.ndarray           # every current read
    swap_difference: np.ndarray    # samples by mismatch temperature, (dV_EB SWAP 0 - SWAP 1)/2
    dac_weights: np.ndarray = field(default_factory=lambda: NOMINAL_WEIGHTS.copy())  # bit 9 first
    dac_c_in: float = C_IN_UNITS               # C_in with its parasitic onto TOP, in units

    @property
    def c_top_units(self):
        return C_IN_UNITS / self.top_gain


def mismatch_coefficients(nominal, samples, kelvin):
    """Per-sample fits of the change from nominal, in the order of CURVES."""
    columns = []
    for key in CURVES:
        columns.append(fit_curve(kelvin, samples[key] - nominal[key]))
    return np.concatenate(columns, axis=-1)


def derived(core):
    """Curves of one core run, split into the parts even and odd in SWAP when it has both."""
    dveb = core["veb1"] - core["veb2"]
    veb2 = core["veb2"]
    values = {"buffer_fast": core["vref_fast"] - veb2,
              "buffer_lowpower": core["vref_lowpower"] - veb2}
    if "veb1_swap" in core:
        dveb_swap = core["veb1_swap"] - core["veb2_swap"]
        values.update(dveb_even=(dveb + dveb_swap) / 2, dveb_odd=(dveb - dveb_swap) / 2,
                      veb2_even=(veb2 + core["veb2_swap"]) / 2,
                      veb2_odd=(veb2 - core["veb2_swap"]) / 2)
    else:
        values.update(dveb_even=dveb, dveb_odd=np.zeros_like(dveb), veb2_even=veb2,
                      veb2_odd=np.zeros_like(veb2))
    return values


def kit_cells():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    if not path.is_file():
        raise SimulationError(f"no kit cell library at {path}")
    return path


def comparator_offsets(simulator, seeds, lpmodes=(0, 1)):
    """Offset at the VEB2 source of each comparator sample, samples by mode, and I_P reads.

    The samples of one mode share the comparator's systematic offset, so every sample after
    the first is searched in a narrower span about the first one's offset.
    """
    cells = kit_cells()
    offsets = []
    currents = []
    centers = {}
    for seed in seeds:
        header = simulator.header(f"comparator_seed{seed}", seed=seed)
        row = []
        for lpmode in lpmodes:
            if lpmode in centers:
                search = (centers[lpmode], OFFSET_NEAR_SPAN, OFFSET_NEAR_STEPS)
            else:
                search = (0.0, OFFSET_SPAN, OFFSET_STEPS)
            result = simulator.run(f"comparator_seed{seed}_lp{lpmode}",
                                   comparator_deck((header, simulator.netlist, cells), lpmode,
                                                   *search),
                                   ("offset_v", "inside", "transients", "iptat_ua"))
            if result["inside"] != 1:
                raise SimulationError(f"comparator sample {seed}, lpmode {lpmode}: offset "
                                      f"outside the searched span of {OFFSET_WIDE_SPAN * 1e3} mV")
            centers.setdefault(lpmode, result["offset_v"])
            currents.append(result["iptat_ua"])
            row.append(result["offset_v"])
        offsets.append(row)
    return np.array(offsets), currents


def measure(simulator, seeds=Seeds(), log=print):
    """Every block run of the model at the simulator's corner."""
    currents = []

    # sweep the nominal core
    log(f"model: core sweep, {len(TEMPERATURES_C)} temperatures")
    sweep = run_core(simulator, "core_sweep", TEMPERATURES_C)
    currents += list(sweep["iptat_ua"])
    index = [TEMPERATURES_C.index(t) for t in MISMATCH_TEMPERATURES_C]
    nominal = {key: value[index] for key, value in derived(sweep).items()}
    kelvin = np.array(MISMATCH_TEMPERATURES_C) + KELVIN

    # run the core's mismatch samples in both SWAP states
    # A run keeps one draw, and one seed serves all three temperatures of a sample.
    log(f"model: core mismatch, {len(seeds.core)} samples at {MISMATCH_TEMPERATURES_C} C, "
        "SWAP 0 and 1")
    samples = []
    for seed in seeds.core:
        run = run_core(simulator, f"core_seed{seed}", MISMATCH_TEMPERATURES_C, seed=seed,
                       swap=True)
        currents += list(run["iptat_ua"]) + list(run["iptat_swap_ua"])
        samples.append(derived(run))
    stacked = {key: np.array([sample[key] for sample in samples]) for key in CURVES}
    core_coefficients = mismatch_coefficients(nominal, stacked, kelvin)

    # move the pnp's process variables by one sigma
    log("model: process spread of the pnp")
    process = []
    for variable, factor in (("sw_rdp", 1 + RDP_SIGMA), ("sw_nw_rs_mult", math.exp(NW_RS_SIGMA))):
        run = run_core(simulator, f"core_{variable}", MISMATCH_TEMPERATURES_C,
                       spread=(variable, factor))
        currents += list(run["iptat_ua"])
        process.append(np.concatenate([
            fit_curve(kelvin, run["veb1"] - sweep["veb1"][index]),
            fit_curve(kelvin, run["veb2"] - sweep["veb2"][index])]))

    # search the comparator offset of each sample in both modes
    log(f"model: comparator offset, {len(seeds.comparator)} samples in both modes")
    offsets, comparator_currents = comparator_offsets(simulator, seeds.comparator)
    currents += comparator_currents

    # noise and the gain to TOP
    log("model: preamp noise and gain to TOP")
    header = simulator.header("noise")
    cells = kit_cells()
    noise = {}
    gains = []
    for lpmode, mode in ((0, "fast"), (1, "lowpower")):
        result = simulator.run(f"noise_lp{lpmode}",
                               noise_deck((header, simulator.netlist, cells), lpmode),
                               ("noise_top_v", "top_gain", "iptat_ua"))
        noise[mode] = result["noise_top_v"]
        gains.append(result["top_gain"])
        currents.append(result["iptat_ua"])
    top_gain = gains[0]

    # unit capacitor mismatch
    log(f"model: unit capacitor mismatch, {CAPACITOR_UNITS} units")
    header = simulator.header("capacitors", seed=seeds.capacitor)
    names = [f"unit{index}" for index in range(CAPACITOR_UNITS)]
    units = np.array(list(simulator.run("capacitors", capacitor_deck(header), names).values()))
    unit = float(units.mean())

    # weights of the DAC as its netlist gives them, the drawn one's couplings included
    log("model: bit weights from the DAC netlist")
    drawn = read_dac(simulator.netlist, simulator.vdd, unit)

    # The offsets were found at the VEB2 source, so refer them to TOP.
    return Parameters(
        temperature_c=np.array(TEMPERATURES_C, dtype=float),
        veb1=sweep["veb1"], veb2=sweep["veb2"],
        buffer_offset={"fast": sweep["vref_fast"] - sweep["veb2"],
                       "lowpower": sweep["vref_lowpower"] - sweep["veb2"]},
        core_coefficients=core_coefficients,
        process_coefficients=np.array(process),
        comparator_threshold=offsets * top_gain,
        unit_capacitance=unit,
        unit_sigma=float(units.std(ddof=1) / unit),
        top_gain=top_gain,
        preamp_noise=noise,
        iptat_ua=np.array(currents),
        swap_difference=stacked["dveb_odd"],
        dac_weights=drawn.bits[::-1] / unit,
        dac_c_in=drawn.c_in / unit)


def read_dac(path, vdd, unit=None):
    """The DAC's weights from a netlist, its MIMs scaled to a measured unit when given."""
    reference = dacweights.mim(3.5, 3.5)
    scale = 1.0 if unit is None else unit / reference
    try:
        return dacweights.read(path, vdd, lambda w, l: scale * dacweights.mim(w, l))
    except ValueError as error:
        raise SimulationError(f"DAC weights: {error}") from None


# chips

@dataclass
class Chips:
    dveb: np.ndarray          # SWAP phase by chips by temperature
    veb2: np.ndarray
    vref: dict                # by mode, each as dveb
    weights: np.ndarray       # chips by bit
    c_in: np.ndarray
    v_os: dict                # by mode, at TOP, positive lowers the code


def draw_normal(covariance, count, rng):
    """Zero-mean draws with a covariance that may be singular, as few samples give."""
    if not np.any(covariance):
        return np.zeros((count, covariance.shape[0]))
    distribution = scipy.stats.multivariate_normal(np.zeros(covariance.shape[0]), covariance,
                                                   allow_singular=True)
    return distribution.rvs(size=count, random_state=rng).reshape(count, -1)


def draw_chips(parameters, count, rng, sources=SOURCES):
    """Chips from the fitted spread of the block runs.

    sources names the spreads drawn. Every other one stays at its nominal or mean value,
    which keeps the systematic buffer and comparator offsets in every chip.
    """
    unknown = set(sources) - set(SOURCES)
    if unknown:
        raise ValueError(f"unknown sources {sorted(unknown)}")
    kelvin = parameters.temperature_c + KELVIN
    basis = curve_basis(kelvin)

    # mismatch of core and buffer
    # Draw around the nominal sweep, with the covariance of the per-sample fits.
    core = draw_normal(np.cov(parameters.core_coefficients, rowvar=False), count, rng)
    chosen = np.zeros(core.shape[1])
    for source, names in SOURCE_CURVES.items():
        if source in sources:
            chosen[curve_columns(names)] = 1.0
    core = core * chosen
    curve = {name: core[:, 3 * k:3 * k + 3] @ basis.T for k, name in enumerate(CURVES)}

    # process spread, common to both junctions
    z = rng.standard_normal((count, 2)) * ("process" in sources)
    veb1_process = z @ (parameters.process_coefficients[:, 0:3] @ basis.T)
    veb2_process = z @ (parameters.process_coefficients[:, 3:6] @ basis.T)

    # both SWAP phases
    dveb_even = (parameters.veb1 - parameters.veb2 + curve["dveb_even"]
                 + veb1_process - veb2_process)
    veb2_even = parameters.veb2 + curve["veb2_even"] + veb2_process
    dveb = np.stack([dveb_even + curve["dveb_odd"], dveb_even - curve["dveb_odd"]])
    veb2 = np.stack([veb2_even + curve["veb2_odd"], veb2_even - curve["veb2_odd"]])
    vref = {"fast": veb2 + parameters.buffer_offset["fast"] + curve["buffer_fast"],
            "lowpower": veb2 + parameters.buffer_offset["lowpower"] + curve["buffer_lowpower"]}

    # unit capacitors, each group the sum of its own units
    sigma = parameters.unit_sigma * ("capacitors" in sources)

    def group(units, shape=()):
        units = np.asarray(units, dtype=float)
        return units + np.sqrt(units) * sigma * rng.standard_normal(shape + units.shape)

    c_in = group(C_IN_UNITS, (count,))
    msb = group(MSB_UNITS, (count,))
    lsb = group(LSB_UNITS, (count,))
    bridge = group(BRIDGE_UNITS, (count,))
    weights = np.concatenate(
        [msb, lsb * (bridge / (bridge + lsb.sum(axis=1)))[:, np.newaxis]], axis=1)

    # The netlist's couplings shift every chip's weights alike.
    weights = weights + (np.asarray(parameters.dac_weights) - NOMINAL_WEIGHTS)
    c_in = c_in + (parameters.dac_c_in - C_IN_UNITS)

    # comparator thresholds, each chip's two modes paired
    threshold = parameters.comparator_threshold
    mean = threshold.mean(axis=0)
    if "comparator" in sources:
        pairs = mean + draw_normal(np.cov(threshold, rowvar=False), count, rng)
    else:
        pairs = np.tile(mean, (count, 1))
    v_os = {"fast": -pairs[:, 0], "lowpower": -pairs[:, 1]}
    return Chips(dveb, veb2, vref, weights, c_in, v_os)


def noise_sigmas(parameters, mode, temperature_c):
    """Frozen and decision noise, referred to the input like dV_EB.

    The frozen part is kT/C on TOP and on INN, both about C_TOP, and the preamp noise that
    output offset storage keeps for the whole conversion. Every decision adds the preamp
    noise once more.
    """
    c_top = parameters.c_top_units * parameters.unit_capacitance
    ktc = BOLTZMANN * (np.asarray(temperature_c) + KELVIN) / c_top
    preamp = parameters.preamp_noise[mode]
    frozen = np.sqrt(2 * ktc + preamp ** 2) / parameters.top_gain
    return frozen, preamp / parameters.top_gain


def convert(parameters, chips, mode, temperature_index, conversions, rng, phase=0):
    """Codes of every chip at some sweep temperatures, chips by temperature by conversion."""
    index = np.asarray(temperature_index)
    frozen, decision = noise_sigmas(parameters, mode, parameters.temperature_c[index])
    shape = (chips.c_in.shape[0], index.size, conversions)
    frozen_noise = rng.standard_normal(shape) * frozen[np.newaxis, :, np.newaxis]
    decision_noise = rng.standard_normal(shape + (BITS,)) * decision
    return sar_code(chips.dveb[phase][:, index, np.newaxis],
                    chips.vref[mode][phase][:, index, np.newaxis],
                    chips.weights[:, np.newaxis, np.newaxis, :],
                    chips.c_in[:, np.newaxis, np.newaxis], parameters.c_top_units,
                    chips.v_os[mode][:, np.newaxis, np.newaxis], frozen_noise, decision_noise)


# readings through the back end

READINGS = ("fast", "lowpower", "avg4", "dem", "dem_avg2")
FIGURES = {"fast": "inaccuracy_c", "lowpower": "inaccuracy_lowpower_c",
           "avg4": "inaccuracy_avg4_c", "dem": "inaccuracy_dem_c",
           "dem_avg2": "inaccuracy_dem_avg2_c"}


def attempt(function, *arguments):
    """The back end's answer, or None where it refuses the codes."""
    try:
        return function(*arguments)
    except ValueError:
        return None


def read_chips(parameters, chips, rng, temperature_index, readings=READINGS):
    """Errors of each reading after the chips' own 35 C trims.

    fast and lowpower read one conversion with the fast-mode trim; avg4 reads the mean of
    four. dem reads one pair with the DEM trim and dem_avg2 the mean of two pairs. Returns
    errors by reading (chips by temperature, NaN where the back end refused a chip) and
    the count of refused chips by reading.
    """
    count = chips.c_in.shape[0]
    index = np.asarray(temperature_index)
    temperatures = parameters.temperature_c[index]
    trim_index = [list(parameters.temperature_c).index(TRIM_TEMPERATURE_C)]

    # trim every chip at 35 C, with and without DEM
    codes = convert(parameters, chips, "fast", trim_index, TRIM_CONVERSIONS, rng)[:, 0, :]
    deltas = [attempt(backend.trim, codes[chip]) for chip in range(count)]
    session = np.concatenate(
        [convert(parameters, chips, "fast", trim_index, PAIR_TRIM_CONVERSIONS, rng,
                 phase)[:, 0, :] for phase in (0, 1)], axis=1)
    phases = [0] * PAIR_TRIM_CONVERSIONS + [1] * PAIR_TRIM_CONVERSIONS
    pair_deltas = [attempt(backend.trim_pairs, session[chip], phases) for chip in range(count)]
    dem_deltas = [None if pair is None else pair[0] for pair in pair_deltas]

    # convert at every temperature
    def codes_of(mode, conversions, phase=0):
        return convert(parameters, chips, mode, index, conversions, rng, phase)

    errors = {}
    refused = {}
    for reading in readings:
        if reading in ("fast", "lowpower"):
            single = codes_of(reading, 1)[:, :, 0]
            read = [attempt(backend.temperature, single[chip], deltas[chip])
                    if deltas[chip] is not None else None for chip in range(count)]
        elif reading == "avg4":
            four = codes_of("fast", 4)
            read = [None if deltas[chip] is None else
                    [attempt(backend.temperature_mean, four[chip, t], deltas[chip])
                     for t in range(index.size)] for chip in range(count)]
        elif reading == "dem":
            first = codes_of("fast", 1, 0)[:, :, 0]
            second = codes_of("fast", 1, 1)[:, :, 0]
            read = [None if dem_deltas[chip] is None else
                    attempt(backend.temperature_pair, first[chip], second[chip],
                            dem_deltas[chip], (0, 1)) for chip in range(count)]
        elif reading == "dem_avg2":
            pairs = np.concatenate([codes_of("fast", 2, 0), codes_of("fast", 2, 1)], axis=2)
            read = [None if dem_deltas[chip] is None else
                    [attempt(backend.temperature_pairs_mean, pairs[chip, t], [0, 0, 1, 1],
                             dem_deltas[chip]) for t in range(index.size)]
                    for chip in range(count)]
        else:
            raise ValueError(f"unknown reading {reading}")
        table = np.full((count, index.size), np.nan)
        refused[reading] = 0
        for chip, value in enumerate(read):
            if value is None or (isinstance(value, list) and None in value):
                refused[reading] += 1
                continue
            table[chip] = np.asarray(value, dtype=float) - temperatures
        errors[reading] = table
    return errors, refused


def inaccuracy(parameters, chips=CHIPS, seed=CHIP_SEED, readings=READINGS):
    """Errors at every sweep temperature after the 35 C trims, and refusals, by reading."""
    rng = np.random.default_rng(seed)
    population = draw_chips(parameters, chips, rng)
    return read_chips(parameters, population, rng, np.arange(len(parameters.temperature_c)),
                      readings)


def backend_curve(parameters, temperature_index):
    """Error of a perfect nominal chip, its exact ratio read through the back end's curves."""
    offset = parameters.comparator_threshold[:, 0].mean() / parameters.top_gain
    vref = parameters.veb2 + parameters.buffer_offset["fast"]
    ratio = backend.FULL_SCALE * (parameters.veb1 - parameters.veb2 + offset) / vref
    trim_index = list(parameters.temperature_c).index(TRIM_TEMPERATURE_C)
    delta = backend.trim_from_ratio(ratio[trim_index])
    index = np.asarray(temperature_index)
    return backend.temperature_from_ratio(ratio[index], delta) - parameters.temperature_c[index]


BUDGET_SOURCES = SOURCES + ("noise",)


def budget(parameters, chips=CHIPS, seed=CHIP_SEED, temperatures_c=BUDGET_TEMPERATURES_C):
    """Rows (source, temperature, reading, mean, sigma, |mean| + 3 sigma) of the error budget.

    Each source is drawn alone on top of the noise and quantisation of every reading, and
    the source noise has those alone. backend is the error of a perfect nominal chip.
    """
    index = [list(parameters.temperature_c).index(t) for t in temperatures_c]
    rows = []
    for source in BUDGET_SOURCES:
        rng = np.random.default_rng(seed)
        population = draw_chips(parameters, chips, rng, () if source == "noise" else (source,))
        errors, refused = read_chips(parameters, population, rng, index, ("fast", "dem"))
        for reading in ("fast", "dem"):
            # A source whose chips the back end refuses gets the failed figure.
            if refused[reading]:
                mean = sigma = np.full(len(index), np.nan)
                spread = np.full(len(index), FAILED_FIGURE)
            else:
                mean, sigma, spread = statistics(errors[reading])
            for k, temperature in enumerate(temperatures_c):
                rows.append((source, temperature, reading, mean[k], sigma[k], spread[k]))
    curve = backend_curve(parameters, index)
    for reading in ("fast", "dem"):
        for k, temperature in enumerate(temperatures_c):
            rows.append(("backend", temperature, reading, curve[k], 0.0, abs(curve[k])))
    return rows


def bias_in_window(currents):
    """True when every PTAT current read lies within 0.5 to 2 uA."""
    currents = np.asarray(currents, dtype=float)
    if currents.size == 0 or not np.all(np.isfinite(currents)):
        return False
    return bool(currents.min() >= IPTAT_RANGE_UA[0] and currents.max() <= IPTAT_RANGE_UA[1])


def statistics(errors):
    """Mean, sigma and |mean| + 3 sigma over chips at every temperature."""
    mean = errors.mean(axis=0)
    sigma = errors.std(axis=0, ddof=1)
    return mean, sigma, np.abs(mean) + 3 * sigma


def mirror_swap(parameters):
    """Sigma over the samples of (dV_EB at SWAP 0 - at SWAP 1)/2 at 35 C, in volts."""
    column = MISMATCH_TEMPERATURES_C.index(TRIM_TEMPERATURE_C)
    return float(parameters.swap_difference[:, column].std(ddof=1))


# bench

def write_sweep(path, parameters, corner):
    with open(path, "w", newline="") as handle:
        handle.write(f"# nominal core at corner {corner}, one ngspice run a temperature, "
                     "written by python3 -m ragtempsense.model\n")
        writer = csv.writer(handle)
        writer.writerow(["temperature_c", "veb1_v", "veb2_v", "vref_fast_v", "vref_lowpower_v"])
        for row in zip(parameters.temperature_c, parameters.veb1, parameters.veb2,
                       parameters.veb2 + parameters.buffer_offset["fast"],
                       parameters.veb2 + parameters.buffer_offset["lowpower"]):
            writer.writerow([f"{row[0]:g}"] + [f"{value:.9f}" for value in row[1:]])


def write_inaccuracy(path, parameters, results, corner, seeds):
    columns = [statistics(results[reading])[:2] for reading in READINGS]
    with open(path, "w", newline="") as handle:
        handle.write(f"# error after the 35 C trim, {CHIPS} model chips, corner {corner}, "
                     f"{seeds.describe()}\n")
        writer = csv.writer(handle)
        writer.writerow(["temperature_c"] + [f"{kind}_{reading}_c" for reading in READINGS
                                             for kind in ("mean", "sigma")])
        for number, temperature in enumerate(parameters.temperature_c):
            values = [value[number] for mean, sigma in columns for value in (mean, sigma)]
            writer.writerow([f"{temperature:g}"] + [f"{value:.4f}" for value in values])


def excess_sigma(rows):
    """Each row's sigma beyond that of noise and quantisation alone, in quadrature."""
    noise = {(row[1], row[2]): row[4] for row in rows if row[0] == "noise"}
    excess = []
    for source, temperature, reading, mean, sigma, spread in rows:
        base = 0.0 if source == "backend" else noise[(temperature, reading)]
        excess.append(math.sqrt(max(sigma ** 2 - base ** 2, 0.0)))
    return excess


def write_budget(path, rows, corner, seeds):
    with open(path, "w", newline="") as handle:
        handle.write(f"# error budget, {CHIPS} model chips a source, corner {corner}, "
                     f"{seeds.describe()}; spread is |mean| + 3 sigma, excess sigma is "
                     "sigma beyond noise alone, in quadrature\n")
        writer = csv.writer(handle)
        writer.writerow(["source", "temperature_c", "reading", "mean_c", "sigma_c", "spread_c",
                         "excess_sigma_c"])
        for row, excess in zip(rows, excess_sigma(rows)):
            source, temperature, reading, mean, sigma, spread = row
            writer.writerow([source, f"{temperature:g}", reading, f"{mean:.4f}", f"{sigma:.4f}",
                             f"{spread:.4f}", f"{excess:.4f}"])


def dveb_design_error(parameters, temperature_c=TRIM_TEMPERATURE_C):
    """The nominal core's dV_EB against the back end's curve at one temperature, relative.

    The back end's curve is the design value of dV_EB/(kT/q), so an emitter ratio other than
    eight shows here as ln(ratio)/ln(8) - 1, about -6.4 % for seven.
    """
    index = list(parameters.temperature_c).index(temperature_c)
    dveb = parameters.veb1[index] - parameters.veb2[index]
    return dveb / backend.dveb(temperature_c + KELVIN) - 1


def report(parameters, log=print):
    """Print every parameter that the model took from the block runs."""
    for t, veb1, veb2 in zip(parameters.temperature_c, parameters.veb1, parameters.veb2):
        log(f"dveb_{t:.0f}c_mv = {1e3 * (veb1 - veb2):.4f}")
        log(f"veb2_{t:.0f}c_v = {veb2:.6f}")
    log(f"dveb_design_error_pct = {100 * dveb_design_error(parameters):.4f}")
    for mode in ("fast", "lowpower"):
        offset = parameters.buffer_offset[mode]
        log(f"buffer_offset_{mode}_nominal_uv = {1e6 * offset.mean():.2f}")
    kelvin = np.array(MISMATCH_TEMPERATURES_C) + KELVIN
    basis = curve_basis(kelvin)
    for k, name in enumerate(CURVES):
        values = parameters.core_coefficients[:, 3 * k:3 * k + 3] @ basis.T
        for t, sigma in zip(MISMATCH_TEMPERATURES_C, values.std(axis=0, ddof=1)):
            log(f"{name}_mismatch_{t}c_sigma_uv = {1e6 * sigma:.2f}")
    for name, row in zip(("rdp", "nw_rs"), parameters.process_coefficients):
        veb1 = row[0:3] @ basis.T
        veb2 = row[3:6] @ basis.T
        for t, v1, v2 in zip(MISMATCH_TEMPERATURES_C, veb1, veb2):
            log(f"veb2_{name}_{t}c_uv_per_sigma = {1e6 * v2:.2f}")
            log(f"dveb_{name}_{t}c_uv_per_sigma = {1e6 * (v1 - v2):.3f}")
    threshold = parameters.comparator_threshold
    for column, mode in enumerate(("fast", "lowpower")):
        log(f"comparator_offset_{mode}_mean_uv = {1e6 * threshold[:, column].mean():.2f}")
        log(f"comparator_offset_{mode}_sigma_uv = {1e6 * threshold[:, column].std(ddof=1):.2f}")
    log(f"comparator_offset_mode_correlation = {np.corrcoef(threshold.T)[0, 1]:.3f}")
    log(f"unit_capacitance_ff = {1e15 * parameters.unit_capacitance:.3f}")
    log(f"unit_sigma_pct = {100 * parameters.unit_sigma:.4f}")
    log(f"top_gain = {parameters.top_gain:.4f}")
    weights = np.asarray(parameters.dac_weights)
    lsb = weights.sum() / (2 ** BITS - 1)
    errors = weights / lsb - 2.0 ** np.arange(BITS - 1, -1, -1)
    log(f"dac_weight_error_lsb = {dacweights.worst(errors):.4f}")
    log(f"dac_gain_error_pct = {100 * (parameters.dac_c_in / (6144 * lsb) - 1):.4f}")
    log(f"top_capacitance_pf = {1e12 * parameters.c_top_units * parameters.unit_capacitance:.3f}")
    for mode in ("fast", "lowpower"):
        log(f"preamp_noise_{mode}_uv = {1e6 * parameters.preamp_noise[mode]:.2f}")
        frozen, decision = noise_sigmas(parameters, mode, 35.0)
        log(f"frozen_noise_{mode}_35c_uv = {1e6 * frozen:.2f}")
        log(f"decision_noise_{mode}_uv = {1e6 * decision:.2f}")
    for t, sigma in zip(MISMATCH_TEMPERATURES_C,
                        parameters.swap_difference.std(axis=0, ddof=1)):
        log(f"swap_difference_{t}c_sigma_uv = {1e6 * sigma:.2f}")


def fail_figures(reason):
    print(f"model: {reason}")
    for name in ("mirror_swap_uv", "dveb_design_error_pct") + tuple(FIGURES.values()):
        print(f"{name} = {FAILED_FIGURE}")


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        seeds = Seeds(seed_offset())
        print(f"model: {seeds.describe()}")
        simulator = Simulator(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                              workdir, os.environ["SIGNOFF_VDD"])
        parameters = measure(simulator, seeds)
    except KeyError as error:
        print(f"model: {error.args[0]} is not set")
        return 1
    except (SimulationError, ValueError, OSError) as error:
        print(f"model: {error}")
        return 1
    print(f"model: {simulator.runs} ngspice runs at corner {corner}")
    print(f"model: chips fitted to {len(seeds.core)} core and {len(seeds.comparator)} "
          "comparator samples")
    write_sweep(workdir / "core_sweep.csv", parameters, corner)

    # judge the bias before the chips
    low, high = parameters.iptat_ua.min(), parameters.iptat_ua.max()
    print(f"iptat_ua = {low:.4f}")
    print(f"iptat_max_ua = {high:.4f}")
    report(parameters)
    if not bias_in_window(parameters.iptat_ua):
        fail_figures("PTAT current outside 0.5 to 2 uA")
        return 0
    print(f"mirror_swap_uv = {1e6 * mirror_swap(parameters):.2f}")

    # trim and read every chip
    print(f"model: {CHIPS} chips, trimmed from {TRIM_CONVERSIONS} conversions at 35 C, "
          f"and from {PAIR_TRIM_CONVERSIONS} of each phase for DEM")
    results, refused = inaccuracy(parameters, seed=seeds.chip)
    write_inaccuracy(workdir / "inaccuracy.csv", parameters, results, corner, seeds)
    for reading in READINGS:
        name = FIGURES[reading]
        if refused[reading]:
            print(f"model: the back end refused the codes of {refused[reading]} chips, {reading}")
            print(f"{name} = {FAILED_FIGURE}")
            continue
        mean, sigma, spread = statistics(results[reading])
        worst = int(np.argmax(spread))
        print(f"model: {reading} worst at {parameters.temperature_c[worst]:.0f} C, "
              f"mean {mean[worst]:+.3f} C, sigma {sigma[worst]:.3f} C")
        print(f"{name} = {spread[worst]:.4f}")

    # draw one source at a time
    print(f"model: error budget, {CHIPS} chips a source, |mean| + 3 sigma in C")
    try:
        rows = budget(parameters, seed=seeds.chip)
    except ValueError as error:
        # The back end refuses a chip whose trim is out of range, and the rows above then read
        # the failed figure, so the budget is left out rather than ending the run.
        print(f"model: no error budget, {error}")
        return 0
    write_budget(workdir / "budget.csv", rows, corner, seeds)
    for source, temperature, reading, mean, sigma, spread in rows:
        suffix = "_dem" if reading == "dem" else ""
        print(f"budget_{source}_{temperature:g}c{suffix}_c = {spread:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
