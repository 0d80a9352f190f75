"""Bit weights of the DAC and the couplings onto TOP, from its netlist."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ragtempsense import netlist

DAC = "ragtempsense_dac"
BITS = 10
CODE_SPAN = 6144
MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")

# the kit's typical MIM: carea = ca*(w + dw)*(l + dw), in F/um^2 and um
MIM_CA = 2e-15
MIM_DW = 0.15

# A bit line swings VDD where its plate swings VREF, so a femtofarad on it weighs about
# VDD/VREF times as much. VREF is V_EB2, about 0.6 V over the range.
VREF_NOMINAL = 0.6

# nets that hold still while the DAC decides
STILL = ("vdd", "vss", "0", "vref", "vcm", "veb1", "veb2")

# inside each bit switch, the nets that rise and fall with its bit
RISING = ("refon",)
FALLING = ("gndon", "bitb")


@dataclass
class Weights:
    bits: np.ndarray        # effective capacitance of bits 0 to 9 onto TOP, F
    c_in: float             # effective capacitance of bpin onto TOP, F
    lsb: float              # the DAC's own LSB, F: the sum of the bit weights over 1023
    couplings: dict         # parasitic capacitance from TOP to each other net, F
    units: dict             # MIM units from TOP to each net
    top_to_lsb: float       # parasitic TOP to lsb beside the bridge, F
    top_to_bpin: float      # parasitic TOP to bpin beside C_in, F

    @property
    def unit_share(self):
        """Parasitic from TOP per MIM unit on TOP, over every net that has units on TOP.

        Each unit's top-plate wiring couples to its own bottom plate, so every weight carries
        a share in proportion to its units, which leaves the ratios as they are.
        """
        count = sum(self.units.values())
        if not count:
            return 0.0
        return sum(self.couplings.get(net, 0.0) for net in self.units) / count

    def beyond_share(self, net):
        """Parasitic from TOP to net beyond its units' share, F."""
        return self.couplings.get(net, 0.0) - self.units.get(net, 0) * self.unit_share

    @property
    def errors_lsb(self):
        """Each bit's weight against binary, in the DAC's own LSB."""
        return self.bits / self.lsb - 2.0 ** np.arange(BITS)

    @property
    def gain_error(self):
        """C_in against 6144 LSB, relative."""
        return self.c_in / (CODE_SPAN * self.lsb) - 1.0


def mim(w, l, ca=MIM_CA, dw=MIM_DW):
    return ca * (w + dw) * (l + dw)


def corner_mim(header):
    """The MIM's area capacitance and width bias at the corner of a signoff header."""
    text = Path(header).read_text()
    factor = re.search(r"^\.param\s+corner_factor\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    included = re.search(r"^\.include\s+(\S*parameters_cap_\w+\.spice)", text, re.MULTILINE)
    if not factor or not included:
        raise ValueError(f"{header} names no corner_factor or no capacitor parameter file")
    parameter_file = Path(included.group(1))
    if not parameter_file.is_absolute():
        parameter_file = Path(header).parent / parameter_file
    parameters_text = parameter_file.read_text()
    values = []
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-+\d.e]+)\+corner_factor\*([-+\d.e]+)\}}",
                          parameters_text, re.MULTILINE)
        if not match:
            raise ValueError(f"{included.group(1)} has no readable {name}")
        values.append(float(match.group(1)) + float(factor.group(1)) * float(match.group(2)))
    ca, dw = values
    return ca, dw * 1e6


def parse_value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def parameters(words):
    return dict(w.split("=", 1) for w in words if "=" in w)


def read_texts(path, seen=None):
    """The file and every file that it includes, in order."""
    path = Path(path).resolve()
    seen = seen if seen is not None else set()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise ValueError(f"no netlist at {path}")
    text = path.read_text()
    texts = [text]
    for match in re.finditer(r"^\s*\.include\s+['\"]?([^'\"\s]+)", text,
                             re.MULTILINE | re.IGNORECASE):
        target = Path(match.group(1))
        if not target.is_absolute():
            target = path.parent / target
        if target.suffix in (".spice", ".sp", ".cir", ".inc") and target.is_file():
            texts += read_texts(target, seen)
    return texts


def capacitors(subcircuits, top, mim_value=mim, path="", nets=None):
    """Every capacitor under top as (net, net, farads, is_mim), nets named from the top."""
    if top not in subcircuits:
        raise ValueError(f"subcircuit {top} is not defined")
    name = netlist.namer(path, nets)
    found = []

    for words in subcircuits[top][1]:
        inner = f"{path}.{words[0]}" if path else words[0]
        nodes = [w for w in words[1:] if "=" not in w]
        if words[0].startswith("c"):
            if len(nodes) < 3:
                raise ValueError(f"{inner}: a capacitor needs two nets and a value")
            value = parse_value(nodes[2])
            found.append((name(nodes[0]), name(nodes[1]), value, False))
        elif words[0].startswith("x") and nodes:
            model, pins = nodes[-1], nodes[:-1]
            if model in MIM_MODELS:
                values = parameters(words)
                if len(pins) != 2 or "w" not in values or "l" not in values:
                    raise ValueError(f"{inner}: a MIM needs two nets, w and l")
                count = parse_value(values.get("m", "1")) * parse_value(values.get("mult", "1"))
                value = count * mim_value(parse_value(values["w"]), parse_value(values["l"]))
                found.append((name(pins[0]), name(pins[1]), value, True))
            elif model in subcircuits:
                ports = subcircuits[model][0]
                if len(ports) != len(pins):
                    raise ValueError(f"{inner}: {len(pins)} nets for {len(ports)} ports of {model}")
                mapping = {port: name(pin) for port, pin in zip(ports, pins)}
                found += capacitors(subcircuits, model, mim_value, inner, mapping)
    return found


def bit_nets(net):
    """(bit, sign) of a net that switches with one bit, as VDD/VREF times its plate."""
    match = re.fullmatch(r"b(\d)", net)
    if match:
        return int(match.group(1)), 1
    match = re.fullmatch(r"xsw(\d)[._](\w+)", net)
    if match:
        if match.group(2) in RISING:
            return int(match.group(1)), 1
        if match.group(2) in FALLING:
            return int(match.group(1)), -1
    return None


def unit_counts(found):
    """MIM devices from TOP to each net, in units of the largest count's size."""
    sizes = {}
    for a, b, value, mim_device in found:
        if mim_device and "top" in (a, b) and a != b:
            other = b if a == "top" else a
            sizes.setdefault(other, []).append(value)
    if not sizes:
        return {}
    unit = min(min(values) for values in sizes.values())
    return {net: round(sum(values) / unit) for net, values in sizes.items()}


def solve(found, vdd, vref=VREF_NOMINAL):
    """Weights with TOP and lsb floating and every other net driven."""
    total = {}
    for a, b, value, mim_device in found:
        if a == b:
            continue
        key = tuple(sorted((a, b)))
        entry = total.setdefault(key, [0.0, 0.0])
        entry[1 if mim_device else 0] += value
    nets = {n for key in total for n in key}
    for needed in ("top", "lsb", "bpin") + tuple(f"plate{i}" for i in range(BITS)):
        if needed not in nets:
            raise ValueError(f"the DAC netlist has no net {needed}")

    def between(a, b):
        return sum(total.get(tuple(sorted((a, b))), (0.0, 0.0)))

    # eliminate lsb: k_n = C_TOP,n + C_TOP,lsb * C_lsb,n / C_lsb,all
    at_lsb = sum(sum(v) for key, v in total.items() if "lsb" in key)
    c_top_lsb = between("top", "lsb")
    driven = sorted(nets - {"top", "lsb"})
    coupling = {n: between("top", n) + c_top_lsb * between("lsb", n) / at_lsb for n in driven}

    bits = np.array([coupling[f"plate{i}"] for i in range(BITS)])
    for net in driven:
        found_bit = bit_nets(net)
        if found_bit:
            bits[found_bit[0]] += found_bit[1] * coupling[net] * vdd / vref
    parasitic = {n: total[tuple(sorted(("top", n)))][0] for n in set(driven) | {"lsb"}
                 if tuple(sorted(("top", n))) in total}
    return Weights(bits=bits, c_in=coupling["bpin"], lsb=bits.sum() / (2 ** BITS - 1),
                   couplings=parasitic, units=unit_counts(found),
                   top_to_lsb=total.get(("lsb", "top"), (0.0, 0.0))[0],
                   top_to_bpin=parasitic.get("bpin", 0.0))


def read(path, vdd, mim_value=mim):
    """Weights of the DAC in a netlist file, schematic or extracted."""
    subcircuits = netlist.read_subcircuits(read_texts(path))
    return solve(capacitors(subcircuits, DAC, mim_value), vdd)


def logic_lines(weights):
    return {n: c for n, c in weights.couplings.items()
            if n not in STILL and n not in ("bpin", "lsb") and not n.startswith("plate")}


def plate_excess(weights):
    return {f"plate{i}": weights.beyond_share(f"plate{i}") for i in range(BITS)}


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("nothing to pick a worst from")
    return max(values, key=abs)


def weight_figures(weights):
    result = {"weight_error_lsb": worst(weights.errors_lsb),
              "gain_error_pct": 100 * weights.gain_error,
              "lsb_ff": weights.lsb * 1e15}
    for i, error in enumerate(weights.errors_lsb):
        result[f"bit{i}_error_lsb"] = error
    return result


def coupling_figures(weights):
    plates = plate_excess(weights)
    logic = logic_lines(weights)
    result = {"top_plate_ff": worst(plates.values()) * 1e15,
              "top_logic_ff": max(logic.values(), default=0.0) * 1e15,
              "top_lsb_ff": weights.beyond_share("lsb") * 1e15,
              "top_bpin_ff": weights.beyond_share("bpin") * 1e15,
              "unit_share_ff": weights.unit_share * 1e15}
    return result, plates, logic


def report_couplings(weights, plates, logic):
    """Couplings onto TOP, largest first."""
    for net in sorted(plates, key=lambda net: -abs(plates[net])) + ["lsb", "bpin"]:
        raw = weights.couplings.get(net, 0.0)
        print(f"dac_weights: TOP to {net} {raw * 1e15:.4f} fF over {weights.units.get(net, 0)} "
              f"units, {weights.beyond_share(net) * 1e15:+.4f} fF beyond their share")
    for net, value in sorted(logic.items(), key=lambda item: -item[1])[:8]:
        print(f"dac_weights: TOP to {net} {value * 1e15:.4f} fF")


USAGE = "usage: python3 -m ragtempsense.dacweights weights|couplings"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("weights", "couplings"):
        print(USAGE)
        return 2
    path = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    header = os.environ.get("SIGNOFF_HEADER")
    if not path or not vdd or (argv[0] == "weights" and not header):
        print("dac_weights: SIGNOFF_NETLIST, SIGNOFF_VDD and, for the weights, SIGNOFF_HEADER "
              "must be set")
        return 1
    print(f"dac_weights: reading {DAC} from {path}")
    try:
        if argv[0] == "weights":
            # the corner's MIM against the one set of extracted wiring capacitances
            ca, dw = corner_mim(header)
            print(f"dac_weights: MIM at this corner {ca * 1e15:.4f} fF/um2, width bias {dw:.4f} um")
            result = weight_figures(read(path, float(vdd), lambda w, l: mim(w, l, ca, dw)))
        else:
            weights = read(path, float(vdd))
            result, plates, logic = coupling_figures(weights)
            report_couplings(weights, plates, logic)
    except (OSError, ValueError) as error:
        print(f"dac_weights: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
