"""ragtempsense conversion model."""

import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ragtempsense import backend

TEMPERATURES_C = tuple(range(0, 101, 5))
MISMATCH_TEMPERATURES_C = (0, 35, 100)
TRIM_TEMPERATURE_C = 35
CORE_SEEDS = tuple(range(101, 131))
COMPARATOR_SEEDS = tuple(range(201, 211))
CAPACITOR_SEED = 301
CHIP_SEED = 401
CHIPS = 1000
TRIM_CONVERSIONS = 16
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

# offset search at the VEB2 source, five transients a mode
OFFSET_SPAN = 0.2e-3
OFFSET_STEPS = 5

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
    solution, *_ = np.linalg.lstsq(basis / scale, flat, rcond=None)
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


def nominal_code(veb1, veb2):
    """Code of the nominal chip: nominal weights, V_REF = V_EB2, no offset, no noise."""
    veb1 = np.asarray(veb1, dtype=float)
    veb2 = np.asarray(veb2, dtype=float)
    code = sar_code(veb1 - veb2, veb2)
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
        if seed is not None:
            text = re.sub(r"^\.option\s+seed=\S+", f".option seed={seed}", text,
                          flags=re.MULTILINE | re.IGNORECASE)
            text = re.sub(r"^\.param\s+MC_MM_SWITCH=\S+", ".param MC_MM_SWITCH=1", text,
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


def core_deck(header, netlist, vdd):
    """The core with the buffer on its IBUF and V_EB2, both modes at one operating point."""
    lines = ["* ragtempsense core and buffer at one temperature",
             f".include {header}",
             f".include {netlist}",
             f".include {IPTAT.resolve()}",
             "Vsupply vdd 0 {vdd}",
             "Xcore vdd 0 veb1 veb2 ibuf ibcmp 0 ragtempsense_core",
             "Xbuffer vdd 0 veb2 vref ibuf lp ragtempsense_buffer",
             "Xcmpbias ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 "
             "pd=8.58 ps=8.58",
             # LP is a static level in an operating point, so it comes through a resistor
             # and not through a kit buffer, whose library triples the time of a run.
             "Vlp lp_source 0 0",
             "Rlp lp_source lp 1k",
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
    lines += [f"alter vlp dc = {vdd!r}", "op"]
    lines += echo("vref_lowpower", "v(vref)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


CORE_RESULTS = ("veb1", "veb2", "vref_fast", "vref_lowpower", "iptat_ua")


def run_core(simulator, name, temperatures_c, seed=None, spread=None):
    """V_EB1, V_EB2, the buffer outputs and I_P, one run a temperature, as arrays."""
    rows = []
    for temperature in temperatures_c:
        run_name = f"{name}_{temperature}c"
        header = simulator.header(run_name, temperature_c=temperature, seed=seed, spread=spread)
        rows.append(simulator.run(run_name, core_deck(header, simulator.netlist, simulator.vdd),
                                  CORE_RESULTS))
    return {key: np.array([row[key] for row in rows]) for key in CORE_RESULTS}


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


def comparator_deck(includes, lpmode):
    """The offset bench's circuit and sequence with a five-step search."""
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
              f"let low = {-OFFSET_SPAN!r}",
              f"let high = {OFFSET_SPAN!r}",
              "let keeps = 0",
              "let step = 0",
              f"while step lt {OFFSET_STEPS}",
              "  let middle = (low + high)/2",
              "  let level = veb1_level + middle",
              "  alter vveb2 dc = $&level",
              "  tran $t_step $t_stop",
              "  meas tran dec_middle find v(dec) at=$t_decide",
              "  if dec_middle gt supply/2",
              "    let low = middle",
              "    let keeps = keeps + 1",
              "  else",
              "    let high = middle",
              "  end",
              "  let step = step + 1",
              "end",
              IPTAT_LET]
    lines += echo("offset_v", "(low + high)/2")
    lines += echo("keeps", "keeps")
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

@dataclass
class Parameters:
    temperature_c: np.ndarray      # sweep temperatures
    veb1: np.ndarray               # nominal V_EB1 over the sweep
    veb2: np.ndarray               # nominal V_EB2
    buffer_offset: dict            # nominal VREF - V_EB2 by mode, over the sweep
    core_coefficients: np.ndarray  # samples by 12: dV_EB, V_EB2, buffer fast, buffer low-power
    process_coefficients: np.ndarray  # 2 variables by 6: V_EB1 and V_EB2 change at one sigma
    comparator_threshold: np.ndarray  # samples by 2 modes, at TOP
    unit_capacitance: float        # F
    unit_sigma: float              # relative
    top_gain: float                # VEB2 step to TOP, C_in/C_TOP
    preamp_noise: dict             # rms at TOP by mode
    iptat_ua: np.ndarray           # every current read

    @property
    def c_top_units(self):
        return C_IN_UNITS / self.top_gain


def mismatch_coefficients(nominal, samples, kelvin):
    """Per-sample fits of the change from nominal: dV_EB, V_EB2 and both buffer offsets."""
    columns = []
    for key in ("dveb", "veb2", "buffer_fast", "buffer_lowpower"):
        columns.append(fit_curve(kelvin, samples[key] - nominal[key]))
    return np.concatenate(columns, axis=-1)


def derived(core):
    return {"dveb": core["veb1"] - core["veb2"], "veb2": core["veb2"],
            "buffer_fast": core["vref_fast"] - core["veb2"],
            "buffer_lowpower": core["vref_lowpower"] - core["veb2"]}


def measure(simulator, log=print):
    """Every block run of the model at the simulator's corner."""
    currents = []
    vdd = simulator.vdd

    # sweep the nominal core
    log(f"model: core sweep, {len(TEMPERATURES_C)} temperatures")
    sweep = run_core(simulator, "core_sweep", TEMPERATURES_C)
    currents += list(sweep["iptat_ua"])
    index = [TEMPERATURES_C.index(t) for t in MISMATCH_TEMPERATURES_C]
    nominal = {key: value[index] for key, value in derived(sweep).items()}
    kelvin = np.array(MISMATCH_TEMPERATURES_C) + KELVIN

    # run the core's mismatch samples
    # A run keeps one draw, and one seed serves all three temperatures of a sample.
    log(f"model: core mismatch, {len(CORE_SEEDS)} samples at {MISMATCH_TEMPERATURES_C} C")
    samples = []
    for seed in CORE_SEEDS:
        run = run_core(simulator, f"core_seed{seed}", MISMATCH_TEMPERATURES_C, seed=seed)
        currents += list(run["iptat_ua"])
        samples.append(derived(run))
    stacked = {key: np.array([sample[key] for sample in samples]) for key in nominal}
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
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    if not kit_cells.is_file():
        raise SimulationError(f"no kit cell library at {kit_cells}")
    log(f"model: comparator offset, {len(COMPARATOR_SEEDS)} samples in both modes")
    thresholds = []
    for seed in COMPARATOR_SEEDS:
        header = simulator.header(f"comparator_seed{seed}", seed=seed)
        pair = []
        for lpmode in (0, 1):
            result = simulator.run(f"comparator_seed{seed}_lp{lpmode}",
                                   comparator_deck((header, simulator.netlist, kit_cells), lpmode),
                                   ("offset_v", "keeps", "iptat_ua"))
            if result["keeps"] in (0, OFFSET_STEPS):
                raise SimulationError(f"comparator sample {seed}, lpmode {lpmode}: offset "
                                      f"outside the searched span of {OFFSET_SPAN * 1e3} mV")
            currents.append(result["iptat_ua"])
            pair.append(result["offset_v"])
        thresholds.append(pair)

    # noise and the gain to TOP
    log("model: preamp noise and gain to TOP")
    header = simulator.header("noise")
    noise = {}
    gains = []
    for lpmode, mode in ((0, "fast"), (1, "lowpower")):
        result = simulator.run(f"noise_lp{lpmode}",
                               noise_deck((header, simulator.netlist, kit_cells), lpmode),
                               ("noise_top_v", "top_gain", "iptat_ua"))
        noise[mode] = result["noise_top_v"]
        gains.append(result["top_gain"])
        currents.append(result["iptat_ua"])
    top_gain = gains[0]

    # unit capacitor mismatch
    log(f"model: unit capacitor mismatch, {CAPACITOR_UNITS} units")
    header = simulator.header("capacitors", seed=CAPACITOR_SEED)
    names = [f"unit{index}" for index in range(CAPACITOR_UNITS)]
    units = np.array(list(simulator.run("capacitors", capacitor_deck(header), names).values()))

    # The offsets were found at the VEB2 source, so refer them to TOP.
    return Parameters(
        temperature_c=np.array(TEMPERATURES_C, dtype=float),
        veb1=sweep["veb1"], veb2=sweep["veb2"],
        buffer_offset={"fast": sweep["vref_fast"] - sweep["veb2"],
                       "lowpower": sweep["vref_lowpower"] - sweep["veb2"]},
        core_coefficients=core_coefficients,
        process_coefficients=np.array(process),
        comparator_threshold=np.array(thresholds) * top_gain,
        unit_capacitance=float(units.mean()),
        unit_sigma=float(units.std(ddof=1) / units.mean()),
        top_gain=top_gain,
        preamp_noise=noise,
        iptat_ua=np.array(currents))


# chips

@dataclass
class Chips:
    dveb: np.ndarray          # chips by temperature
    veb2: np.ndarray
    vref: dict                # by mode
    weights: np.ndarray       # chips by bit
    c_in: np.ndarray
    v_os: dict                # by mode, at TOP, positive lowers the code


def draw_chips(parameters, count, rng):
    """Chips from the fitted spread of the block runs."""
    kelvin = parameters.temperature_c + KELVIN
    basis = curve_basis(kelvin)

    # mismatch of core and buffer
    # Draw around the nominal sweep, with the covariance of the per-sample fits.
    covariance = np.cov(parameters.core_coefficients, rowvar=False)
    core = rng.multivariate_normal(np.zeros(covariance.shape[0]), covariance, size=count,
                                   method="eigh")
    dveb_change, veb2_change, buffer_fast, buffer_lowpower = (
        core[:, 3 * k:3 * k + 3] @ basis.T for k in range(4))

    # process spread, common to both junctions
    z = rng.standard_normal((count, 2))
    veb1_process = z @ (parameters.process_coefficients[:, 0:3] @ basis.T)
    veb2_process = z @ (parameters.process_coefficients[:, 3:6] @ basis.T)

    dveb = parameters.veb1 - parameters.veb2 + dveb_change + veb1_process - veb2_process
    veb2 = parameters.veb2 + veb2_change + veb2_process
    vref = {"fast": veb2 + parameters.buffer_offset["fast"] + buffer_fast,
            "lowpower": veb2 + parameters.buffer_offset["lowpower"] + buffer_lowpower}

    # unit capacitors, each group the sum of its own units
    sigma = parameters.unit_sigma

    def group(units, shape=()):
        units = np.asarray(units, dtype=float)
        return units + np.sqrt(units) * sigma * rng.standard_normal(shape + units.shape)

    c_in = group(C_IN_UNITS, (count,))
    msb = group(MSB_UNITS, (count,))
    lsb = group(LSB_UNITS, (count,))
    bridge = group(BRIDGE_UNITS, (count,))
    weights = np.concatenate(
        [msb, lsb * (bridge / (bridge + lsb.sum(axis=1)))[:, np.newaxis]], axis=1)

    # comparator thresholds, each chip's two modes paired
    threshold = parameters.comparator_threshold
    pairs = rng.multivariate_normal(threshold.mean(axis=0), np.cov(threshold, rowvar=False),
                                    size=count, method="eigh")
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


def convert(parameters, chips, mode, temperature_index, conversions, rng):
    """Codes of every chip at some sweep temperatures, chips by temperature by conversion."""
    index = np.asarray(temperature_index)
    frozen, decision = noise_sigmas(parameters, mode, parameters.temperature_c[index])
    shape = (chips.dveb.shape[0], index.size, conversions)
    frozen_noise = rng.standard_normal(shape) * frozen[np.newaxis, :, np.newaxis]
    decision_noise = rng.standard_normal(shape + (BITS,)) * decision
    return sar_code(chips.dveb[:, index, np.newaxis], chips.vref[mode][:, index, np.newaxis],
                    chips.weights[:, np.newaxis, np.newaxis, :],
                    chips.c_in[:, np.newaxis, np.newaxis], parameters.c_top_units,
                    chips.v_os[mode][:, np.newaxis, np.newaxis], frozen_noise, decision_noise)


def inaccuracy(parameters, chips=CHIPS, seed=CHIP_SEED):
    """Errors after the 35 C trim through the back end, both modes.

    Returns the error statistics by mode (mean and sigma over temperature) and the number
    of chips whose codes the back end refused.
    """
    rng = np.random.default_rng(seed)
    population = draw_chips(parameters, chips, rng)
    temperatures = list(parameters.temperature_c)
    trim_index = temperatures.index(TRIM_TEMPERATURE_C)
    all_index = np.arange(len(temperatures))

    trim_codes = convert(parameters, population, "fast", [trim_index], TRIM_CONVERSIONS, rng)
    results = {}
    refused = 0
    deltas = []
    for chip in range(chips):
        try:
            deltas.append(backend.trim(trim_codes[chip, 0, :]))
        except ValueError:
            deltas.append(None)
            refused += 1
    for mode in ("fast", "lowpower"):
        codes = convert(parameters, population, mode, all_index, 1, rng)[:, :, 0]
        errors = np.full(codes.shape, np.nan)
        for chip, delta in enumerate(deltas):
            if delta is None:
                continue
            try:
                errors[chip] = backend.temperature(codes[chip], delta) - parameters.temperature_c
            except ValueError:
                refused += 1
        results[mode] = errors
    return results, refused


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


def write_inaccuracy(path, parameters, results, corner):
    fast_mean, fast_sigma, _ = statistics(results["fast"])
    low_mean, low_sigma, _ = statistics(results["lowpower"])
    with open(path, "w", newline="") as handle:
        handle.write(f"# error after the 35 C trim, {CHIPS} model chips, corner {corner}\n")
        writer = csv.writer(handle)
        writer.writerow(["temperature_c", "mean_fast_c", "sigma_fast_c",
                         "mean_lowpower_c", "sigma_lowpower_c"])
        for row in zip(parameters.temperature_c, fast_mean, fast_sigma, low_mean, low_sigma):
            writer.writerow([f"{row[0]:g}"] + [f"{value:.4f}" for value in row[1:]])


def report(parameters, log=print):
    """Print every parameter that the model took from the block runs."""
    for t, veb1, veb2 in zip(parameters.temperature_c, parameters.veb1, parameters.veb2):
        log(f"dveb_{t:.0f}c_mv = {1e3 * (veb1 - veb2):.4f}")
        log(f"veb2_{t:.0f}c_v = {veb2:.6f}")
    for mode in ("fast", "lowpower"):
        offset = parameters.buffer_offset[mode]
        log(f"buffer_offset_{mode}_nominal_uv = {1e6 * offset.mean():.2f}")
    kelvin = np.array(MISMATCH_TEMPERATURES_C) + KELVIN
    basis = curve_basis(kelvin)
    for k, name in enumerate(("dveb", "veb2", "buffer_offset_fast", "buffer_offset_lowpower")):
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
    log(f"top_capacitance_pf = {1e12 * parameters.c_top_units * parameters.unit_capacitance:.3f}")
    for mode in ("fast", "lowpower"):
        log(f"preamp_noise_{mode}_uv = {1e6 * parameters.preamp_noise[mode]:.2f}")
        frozen, decision = noise_sigmas(parameters, mode, 35.0)
        log(f"frozen_noise_{mode}_35c_uv = {1e6 * frozen:.2f}")
        log(f"decision_noise_{mode}_uv = {1e6 * decision:.2f}")


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        simulator = Simulator(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                              workdir, os.environ["SIGNOFF_VDD"])
        parameters = measure(simulator)
    except KeyError as error:
        print(f"model: {error.args[0]} is not set")
        return 1
    except (SimulationError, ValueError, OSError) as error:
        print(f"model: {error}")
        return 1
    print(f"model: {simulator.runs} ngspice runs at corner {corner}")
    write_sweep(workdir / "core_sweep.csv", parameters, corner)

    # judge the bias before the chips
    low, high = parameters.iptat_ua.min(), parameters.iptat_ua.max()
    print(f"iptat_ua = {low:.4f}")
    print(f"iptat_max_ua = {high:.4f}")
    report(parameters)
    if not bias_in_window(parameters.iptat_ua):
        print("model: PTAT current outside 0.5 to 2 uA")
        print(f"inaccuracy_c = {FAILED_FIGURE}")
        print(f"inaccuracy_lowpower_c = {FAILED_FIGURE}")
        return 0

    # trim and read every chip
    print(f"model: {CHIPS} chips, trimmed from {TRIM_CONVERSIONS} conversions at 35 C")
    results, refused = inaccuracy(parameters)
    write_inaccuracy(workdir / "inaccuracy.csv", parameters, results, corner)
    for mode, name in (("fast", "inaccuracy_c"), ("lowpower", "inaccuracy_lowpower_c")):
        if refused:
            print(f"model: the back end refused the codes of {refused} chips")
            print(f"{name} = {FAILED_FIGURE}")
            continue
        mean, sigma, spread = statistics(results[mode])
        worst = int(np.argmax(spread))
        print(f"model: {mode} mode worst at {parameters.temperature_c[worst]:.0f} C, "
              f"mean {mean[worst]:+.3f} C, sigma {sigma[worst]:.3f} C")
        print(f"{name} = {spread[worst]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
