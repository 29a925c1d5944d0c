import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import netlists  # noqa: E402
from olpf_model import (BOLTZMANN, NODES, TRIM_CODES, Network, ResultError, closed_form_response,  # noqa: E402
                        complex_column, corner_frequency, ideal_corner, integrated_noise, offset_sigma,
                        read_table, string_resistance, thermal_sources, trim_law)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
CODES = range(8)

# The network takes the source and the load from the whole-IP deck that it is compared with.
WHOLE_IP = open(os.path.join(DECKS, "whole_ip.sp")).read()
LOAD_FARAD = netlists.parse_value(re.search(r"^cload vout 0 (\S+)", WHOLE_IP, re.M).group(1))
SOURCE_OHM = netlists.parse_value(re.search(r"^rsrc src vin (\S+)", WHOLE_IP, re.M).group(1))
NOISE_CODES = (0, 7)
NOISE_BAND = (1.0, 1e6)
OFFSET_BATCH = 6
OFFSET_SEED = 101

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Ports of each block on the network nodes, and the node that X is inside the conveyor block.
BLOCK_PORTS = {
    "ccii": {"n1": "ccii_y", "vc": "ccii_zp", "vout": "ccii_vout"},
    "ota": {"n1": "ota_outn", "vc": "ota_inp", "vout": "ota_outp"},
    "cl": {"vc": "cl_top"},
}
BLOCK_INSTANCES = {"xccii": "ccii", "xr1": "ccii", "xota": "ota", "xcl": "cl"}
NETWORK_NODES = ("n1", "vc", "vout")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ResultError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def read(path):
    with open(path) as handle:
        return handle.read()


# DECK PARTS
def bench_parts():
    """Shared bench parts with the kit buffers they use in place of the whole standard-cell file."""
    text = read(os.path.join(ROOT, "benches", "lib", "olpf_bench.spice"))
    cell_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                             "spice", "sky130_fd_sc_hd.spice")
    cells = read(cell_file)
    used = sorted(set(re.findall(r"sky130_fd_sc_hd__\w+", text)))
    definitions = []
    for cell in used:
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", cells, re.M | re.S)
        if not match:
            raise ResultError(f"{cell} is not in {cell_file}")
        definitions.append(match.group(0))
    lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines + definitions) + "\n"


def bank_instance(cell_text, instance, name, nodes):
    cell_nodes, subckt, params = netlists.instance_line(cell_text, instance)
    mapped = [nodes[node.upper()] for node in cell_nodes]
    return f"{name} {' '.join(mapped)} {subckt} {' '.join(params)}"


def require_cells(bodies, names):
    """The blocks that the decks instantiate by name must be in the netlist that signoff wrote."""
    missing = [name for name in names if name not in bodies]
    if missing:
        raise ResultError("the netlist has no " + ", ".join(missing))


def classify(node, lookup):
    """Where an extracted net goes: ('net', n), ('in', block, deck node) or ('ground',)."""
    if node in NETWORK_NODES:
        return ("net", node)
    if node == "x":
        return ("in", "ccii", "ccii_x")
    if node in lookup:
        return ("in",) + lookup[node]
    return ("ground",)


def place_parasitics(bodies):
    """Extracted capacitors of olpf_core, placed on the network or inside the block decks by net name."""
    lookup = {}
    for instance, block in BLOCK_INSTANCES.items():
        subckt = {"xccii": "olpf_ccii", "xr1": "olpf_r1_trim", "xota": "olpf_ota", "xcl": "olpf_bank_rz"}[instance]
        for node in netlists.hierarchical_nodes(bodies, subckt, instance):
            lookup[node.replace(".", "_")] = (block, node)

    # R_Z NODES OF THE BANK
    # Magic names only some unit tops, so the rest are found through their R_z.
    _, bank_lines = bodies["olpf_bank_rz"]
    schematic_units = {}
    for line in bank_lines:
        words = line.split()
        if words[0].lower().startswith("xz"):
            top = "vc" if words[1].upper() == "TOP" else "xcl_" + words[1].lower()
            schematic_units.setdefault(top, []).append("xcl." + words[2].lower())
    capacitors = netlists.extracted_capacitors(bodies)
    resistors = netlists.extracted_resistors(bodies)
    extracted_names = {node for first, second, _ in capacitors for node in (first, second)}
    extracted_names |= {node for pair in resistors for node in pair}
    for top in schematic_units:
        schematic_units[top] = [name for name in schematic_units[top] if name.replace(".", "_") not in extracted_names]
    for first, second in resistors:
        for top, unit in ((first, second), (second, first)):
            if top in schematic_units and unit.startswith("net_"):
                if not schematic_units[top]:
                    raise ResultError(f"more extracted R_z than units at {top}")
                lookup[unit] = ("cl", schematic_units[top].pop(0))

    network = []
    deck = []
    for first, second, farad in capacitors:
        a, b = classify(first, lookup), classify(second, lookup)
        if a[0] == "ground":
            a, b = b, a
        if a[0] == "ground":
            continue
        if a[0] == "net" and b[0] == "net":
            if a[1] != b[1]:
                network.append((a[1], b[1], farad))
        elif a[0] == "net" and b[0] == "ground":
            network.append((a[1], None, farad))
        elif a[0] == "net":
            a, b = b, a
        if a[0] == "in":
            if b[0] == "ground":
                deck.append((a[2], "0", farad))
            elif b[0] == "in" and b[1] == a[1]:
                deck.append((a[2], b[2], farad))
            elif b[0] == "in":
                deck.append((a[2], "0", farad))
                deck.append((b[2], "0", farad))
            elif b[1] in BLOCK_PORTS[a[1]]:
                deck.append((a[2], BLOCK_PORTS[a[1]][b[1]], farad))
            else:
                deck.append((a[2], "0", farad))
                network.append((b[1], None, farad))
    lines = [f"cx{index} {first} {second} {farad:.6e}" for index, (first, second, farad) in enumerate(deck)]
    return network, "\n".join(lines) + "\n"


# SIMULATION
def run_deck(template, name, includes, directory, replace=None):
    text = read(os.path.join(DECKS, template))
    if replace:
        for old, new in replace.items():
            if old not in text:
                raise ResultError(f"{template} has no '{old}'")
            text = text.replace(old, new)
    title, body = text.split("\n", 1)
    deck = "\n".join([title] + [f".include {path}" for path in includes] + [body])
    deck_path = os.path.join(directory, name + ".sp")
    log_path = os.path.join(directory, name + ".log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck_path], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    log_text = read(log_path)
    errors = [line for line in log_text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if status.returncode != 0 or errors:
        raise ResultError(f"{name} failed (exit {status.returncode}): " + "; ".join(errors[:3]))
    if f"{template[:-3].replace('_', ' ')} done" not in log_text:
        raise ResultError(f"{name} stopped before its end, see {log_path}")
    return log_text


def printed(log_text, name):
    matches = re.findall(rf"^{name}\s*=\s*(\S+)", log_text, re.M)
    if not matches:
        raise ResultError(f"no {name} in the log")
    return float(matches[-1])


# TRIMMED STRINGS
TRIM_PORTS = tuple(f"trim{bit}" for bit in range(5))
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*$")


def device_words(line):
    words = line.split()
    plain = [word for word in words if "=" not in word]
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    return plain, params


def trim_string(bodies, cell, first, last):
    """Segments and bypass switches of a trimmed res_high_po string, read from its cell.

    Returns the segments as (instance, model, parameters, bit) in order from first to last, with
    bit None for the fixed part, and for each bit its switch: the two string nodes it spans, the
    TRIM level at which it conducts and its device lines. A switch is a transistor across a run of
    the string whose gate is a TRIM port or an inverter of one.
    """
    if cell not in bodies:
        raise ResultError(f"the netlist has no {cell}")
    _, lines = bodies[cell]
    resistors, transistors = [], []
    for line in lines:
        plain, params = device_words(line)
        if len(plain) < 2:
            continue
        model = plain[-1].lower()
        if "res_high_po" in model:
            if len(plain) != 5 or "l" not in params:
                raise ResultError(f"cannot read the resistor line '{line.strip()}'")
            try:
                float(params["l"])
            except ValueError:
                raise ResultError(f"cannot read the length of '{line.strip()}'") from None
            sizes = " ".join(f"{key}={value}" for key, value in params.items())
            resistors.append((plain[0], plain[1].lower(), plain[2].lower(), model, sizes))
        elif MOS.search(model):
            if len(plain) != 6:
                raise ResultError(f"cannot read the transistor line '{line.strip()}'")
            transistors.append((plain[1].lower(), plain[2].lower(), plain[3].lower(), model, line.strip()))

    # CHAIN
    order = [first.lower()]
    chain = []
    remaining = list(resistors)
    while order[-1] != last.lower():
        step = [resistor for resistor in remaining if order[-1] in resistor[1:3]]
        if len(step) != 1:
            raise ResultError(f"{cell} is not one chain of resistors at {order[-1]}")
        resistor = step[0]
        remaining.remove(resistor)
        order.append(resistor[2] if resistor[1] == order[-1] else resistor[1])
        chain.append(resistor)
    if remaining:
        raise ResultError(f"{cell} holds resistors outside its chain")

    # BYPASS SWITCHES
    # A switch conducts at TRIM low when its gate follows the bit and it is a pfet, or when it is
    # an nfet on the inverted bit.
    inverters = {drain: gate for drain, gate, source, _, _ in transistors
                 if gate in TRIM_PORTS and source in ("vss", "vdd")}
    bits = [None] * len(chain)
    switches = {}
    for drain, gate, source, model, line in transistors:
        if drain not in order or source not in order or drain == source:
            continue
        if gate in TRIM_PORTS:
            control, inverted = gate, False
        elif gate in inverters:
            control, inverted = inverters[gate], True
        else:
            raise ResultError(f"the switch '{line}' of {cell} is driven by no TRIM bit")
        bit = TRIM_PORTS.index(control)
        closed_at = int(("nfet" in model) != inverted)
        low, high = sorted((order.index(drain), order.index(source)))
        switch = switches.setdefault(bit, {"span": (order[low], order[high]), "closed_at": closed_at, "lines": []})
        if switch["span"] != (order[low], order[high]) or switch["closed_at"] != closed_at:
            raise ResultError(f"the devices of the bit {bit} switch of {cell} differ in span or level")
        switch["lines"].append(line)
        for index in range(low, high):
            if bits[index] not in (None, bit):
                raise ResultError(f"segment {chain[index][0]} of {cell} is bypassed by two bits")
            bits[index] = bit
    segments = [(name, model, sizes, bit) for (name, _, _, model, sizes), bit in zip(chain, bits)]
    return segments, switches


def strings_deck(strings, levels):
    """Deck body that measures every segment and every closed bypass switch of the strings.

    Each part sits between two sources 10 mV apart about the level of its string. A switch keeps
    its own devices, with its gates driven to conduct.
    """
    lines = ["vdd vdd 0 {vdd}"]
    prints = []
    for string, (segments, switches) in strings.items():
        level = levels[string]
        for index, (_, model, sizes, _) in enumerate(segments):
            part = f"{string}_seg{index}"
            lines += [f"va_{part} a_{part} 0 {{{level}+0.005}}", f"vb_{part} b_{part} 0 {{{level}-0.005}}",
                      f"x{part} a_{part} b_{part} 0 {model} {sizes}"]
            prints.append(part)
        for bit, switch in switches.items():
            part = f"{string}_switch{bit}"
            lines += [f"va_{part} a_{part} 0 {{{level}+0.005}}", f"vb_{part} b_{part} 0 {{{level}-0.005}}"]
            for number, line in enumerate(switch["lines"]):
                plain, _ = device_words(line)
                params = " ".join(word for word in line.split() if "=" in word)
                nodes = []
                for position, node in enumerate(plain[1:5]):
                    node = node.lower()
                    if node == switch["span"][0]:
                        nodes.append(f"a_{part}")
                    elif node == switch["span"][1]:
                        nodes.append(f"b_{part}")
                    elif position == 1:
                        on_high = "nfet" in plain[5].lower()
                        nodes.append("vdd" if on_high else "0")
                    elif node in ("vss", "vdd"):
                        nodes.append("0" if node == "vss" else "vdd")
                    else:
                        nodes.append(f"a_{part}")
                lines.append(f"x{part}_{number} {' '.join(nodes)} {plain[5]} {params}")
            prints.append(part)
    control = [".control", "op"]
    control += [f"let ohm_{part} = 0.01 / (-i(va_{part}))" for part in prints]
    control += [f'echo "ohm_{part} = $&ohm_{part}"' for part in prints]
    control += ['echo "strings done"', ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def string_ohms(log_text, strings):
    """Resistance of each string at each TRIM code from the part resistances the deck printed."""
    ohms = {}
    for string, (segments, switches) in strings.items():
        parts = [(printed(log_text, f"ohm_{string}_seg{index}"), bit) for index, (_, _, _, bit) in enumerate(segments)]
        switch_ohm = {bit: printed(log_text, f"ohm_{string}_switch{bit}") for bit in switches}
        if any(not math.isfinite(value) or value <= 0 for value in [ohm for ohm, _ in parts] + list(switch_ohm.values())):
            raise ResultError(f"a part of {string} reads no positive resistance")
        closed_at = {bit: switch["closed_at"] for bit, switch in switches.items()}
        missing = {bit for _, bit in parts if bit is not None} - set(switch_ohm)
        if missing:
            raise ResultError(f"{string} has segments of bits {sorted(missing)} with no switch")
        ohms[string] = [string_resistance(parts, switch_ohm, trim, closed_at) for trim in TRIM_CODES]
    return ohms


# The strings whose trim sets the corner, as cell, end ports and the level at which the string sits,
# since the switches' on-resistance depends on it. Rb sits near 0.45 V, R1 at mid-rail.
TRIM_STRINGS = {"r1": ("olpf_r1_trim", "A", "B", "vdd/2"), "rb": ("olpf_bias_trim", "reference", "shifted", "0.45")}

# r_x over R1eff. The conveyor's X resistance follows Rb, so it only weighs R1's trim against Rb's.
RX_SHARE = 0.3


def trim_ohms(bodies, includes, directory, name="strings"):
    """R1 and Rb at every TRIM code, from their segments and switches simulated as blocks."""
    strings = {string: trim_string(bodies, *where[:3]) for string, where in TRIM_STRINGS.items()}
    levels = {string: where[3] for string, where in TRIM_STRINGS.items()}
    deck_path = os.path.join(directory, name + ".sp")
    log_path = os.path.join(directory, name + ".log")
    with open(deck_path, "w") as handle:
        handle.write("* olpf trimmed strings as blocks\n")
        handle.write("".join(f".include {path}\n" for path in includes))
        handle.write(strings_deck(strings, levels))
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck_path], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    log_text = read(log_path)
    errors = [line for line in log_text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if status.returncode != 0 or errors or "strings done" not in log_text:
        raise ResultError(f"{name} failed (exit {status.returncode}), see {log_path}: " + "; ".join(errors[:3]))
    return string_ohms(log_text, strings)


# BLOCKS
def load_blocks(directory):
    sweeps = {}
    columns = [prefix + name for name in ("r_vin", "r_n1", "cc_n1", "cc_vc", "cc_vout", "ota_n1", "ota_vc",
                                          "ota_vout", "vx") for prefix in ("re_", "im_")]
    for index, node in enumerate(("vin", "n1", "vc", "vout", "xinj")):
        sweeps[node] = read_table(os.path.join(directory, f"sweep{index}.dat"), ["frequency"] + columns)
    freqs = sweeps["vin"]["frequency"]
    for table in sweeps.values():
        if len(table["frequency"]) != len(freqs) or not np.allclose(table["frequency"], freqs):
            raise ResultError("the port sweeps differ in frequency")

    blocks = {"resistor": {}, "ccii": {}, "ota": {}}
    for column in ("vin", "n1"):
        for row in ("vin", "n1"):
            blocks["resistor"][(row, column)] = complex_column(sweeps[column], "r_" + row)
    for column in NETWORK_NODES:
        for row in NETWORK_NODES:
            blocks["ccii"][(row, column)] = complex_column(sweeps[column], "cc_" + row)
            blocks["ota"][(row, column)] = complex_column(sweeps[column], "ota_" + row)

    x_impedance = complex_column(sweeps["xinj"], "vx")
    x_per_n1 = complex_column(sweeps["n1"], "vx")

    banks = []
    for code in CODES:
        table = read_table(os.path.join(directory, f"bank_code{code}.dat"),
                           ["frequency", "re_cl", "im_cl", "re_cs", "im_cs"])
        if len(table["frequency"]) != len(freqs):
            raise ResultError(f"bank_code{code}.dat differs in frequency from the port sweeps")
        banks.append((complex_column(table, "cl"), complex_column(table, "cs")))

    noise = {}
    for name in ("ccn_zp", "ccn_vout", "ccn_sum", "otan_p", "otan_n", "otan_sum"):
        table = read_table(os.path.join(directory, f"noise_{name}.dat"), ["frequency", "density"])
        noise[name] = (table["frequency"], table["density"])
    return freqs, blocks, banks, x_impedance, x_per_n1, noise


def block_parameters(freqs, blocks, x_impedance, x_per_n1, r1_ohm):
    """Plan parameters at 100 Hz and the loop delay at 40 kHz, for the printout and the closed form."""
    low = int(np.argmin(np.abs(freqs - 100)))
    mid = int(np.argmin(np.abs(freqs - 40e3)))
    ix = x_per_n1 / r1_ohm
    ccii, ota = blocks["ccii"], blocks["ota"]
    gm = -ota[("vout", "vc")]
    alpha_zp = -ccii[("vc", "n1")] / ix
    alpha_zn = 1 + ccii[("vout", "n1")] / ix
    loop = gm * alpha_zp
    tau = -np.angle(loop[mid] / loop[low]) / (2 * math.pi * freqs[mid])
    r_x = 1 / (1 / x_impedance[low].real - 1 / r1_ohm)
    return {
        "r": 1 / blocks["resistor"][("n1", "n1")][low].real,
        "r1": r1_ohm,
        "rx": r_x,
        "r1eff": 1 / ix[low].real,
        "gm": gm[low].real,
        "alpha_zp": alpha_zp[low].real,
        "alpha_zn": alpha_zn[low].real,
        "tau": tau,
    }


def build_network(freqs, blocks, bank, network_caps):
    network = Network(freqs, SOURCE_OHM)
    for name in ("resistor", "ccii", "ota"):
        network.add_block(blocks[name])
    network.add_admittance("vc", "vc", bank[0])
    network.add_admittance("vout", "vout", bank[1])
    network.add_capacitor("vout", None, LOAD_FARAD)
    for first, second, farad in network_caps:
        network.add_capacitor(first, second, farad)
    return network


def port_noise_sources(freqs, noise, first, second, total, rows):
    """Two correlated port noise currents from their densities and that of their sum.

    Only the real part of the cross spectrum is kept, which holds where the noise reaches both
    ports through mirrors much faster than the filter.
    """
    def power(name):
        noise_freqs, density = noise[name]
        return np.interp(np.log10(freqs), np.log10(noise_freqs), density ** 2)

    first_power, second_power = power(first), power(second)
    cross = (power(total) - first_power - second_power) / 2
    covariance = np.zeros((len(freqs), 2, 2))
    covariance[:, 0, 0], covariance[:, 1, 1] = first_power, second_power
    covariance[:, 0, 1] = covariance[:, 1, 0] = cross
    values, vectors = np.linalg.eigh(covariance)
    sources = []
    for index in range(2):
        vector = np.zeros((len(freqs), 4), dtype=complex)
        for position, row in enumerate(rows):
            vector[:, NODES.index(row)] = vectors[:, position, index]
        sources.append((vector, np.clip(values[:, index], 0, None)))
    return sources


def model_noise(network, blocks, bank, noise, temperature_k):
    """Output noise density at VOUT from the passives and the short-circuit port noise of the blocks."""
    freqs = network.freqs
    size = len(freqs)
    sources = thermal_sources(blocks["resistor"], temperature_k)
    sources += thermal_sources({("vin", "vin"): np.full(size, 1 / SOURCE_OHM, dtype=complex)}, temperature_k)
    sources += thermal_sources({("vc", "vc"): bank[0]}, temperature_k)
    sources += thermal_sources({("vout", "vout"): bank[1]}, temperature_k)
    sources += port_noise_sources(freqs, noise, "ccn_zp", "ccn_vout", "ccn_sum", ("vc", "vout"))
    sources += port_noise_sources(freqs, noise, "otan_p", "otan_n", "otan_sum", ("vout", "n1"))
    return network.noise_density(sources)


OFFSET_PORTS = {"n1": ("vy", "voutn"), "vc": ("vzp", "vinp"), "vout": ("vvout", "voutp")}


def offset_deck_parts(first, last):
    copies = "\n".join(f"xs{index} vdd 0 model_offset_sample" for index in range(first, last))
    prints = []
    for index in range(first, last):
        prints.append(f"if -i(v.xs{index}.vib) < ib_floor")
        prints.append(f'  echo "ERROR: bias current of offset sample {index} is below half of its expected value"')
        prints.append("end")
        for node, sources in OFFSET_PORTS.items():
            terms = " + ".join(f"i(v.xs{index}.{source})" for source in sources)
            prints.append(f"let offset_{node}_{index} = {terms}")
        prints.append(f"print " + " ".join(f"offset_{node}_{index}" for node in OFFSET_PORTS))
    return {"@SAMPLES@": copies, "@PRINTS@": "\n".join(prints)}


def seeded_header(header_path, directory, seed):
    """A copy of the corner's header with another seed, since a later .option seed leaves the draws as they were."""
    text, count = re.subn(r"^\.option seed=.*$", f".option seed={seed}", read(header_path), flags=re.M | re.I)
    if count != 1:
        raise ResultError(f"{header_path} holds {count} seed options, not one")
    path = os.path.join(directory, f"header_seed{seed}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def offset_currents(log_text, samples):
    """Error currents of each sample into N1, VC and VOUT, as the offset deck prints them."""
    currents = np.zeros((samples, len(NODES)))
    for index in range(samples):
        for node in OFFSET_PORTS:
            currents[index, NODES.index(node)] = printed(log_text, f"offset_{node}_{index}")
    return currents


def model_offset(network, log_text, samples):
    """Sigma of V(N1) - V(VOUT) and of VOUT - VIN at DC from the block error currents under mismatch.

    Each sample's error currents drive the network at its lowest frequency, where the C_L bank is
    open and the integrator sets VC.
    """
    impedance = network.impedance()[0]
    voltages = (offset_currents(log_text, samples) @ impedance.T).real
    inductor = voltages[:, NODES.index("n1")] - voltages[:, NODES.index("vout")]
    output = voltages[:, NODES.index("vout")] - voltages[:, NODES.index("vin")]
    return float(np.std(inductor, ddof=1)), float(np.std(output, ddof=1))


def write_curve(path, freqs, columns, digits=6):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["frequency"] + names) + "\n")
        for index, freq in enumerate(freqs):
            handle.write(" ".join(f"{value:.{digits}e}" for value in [freq] + [columns[name][index] for name in names]))
            handle.write("\n")


def main():
    env = environment()
    directory = env["SIGNOFF_DIR"]
    corner = env["SIGNOFF_CORNER"]
    temperature_k = float(env["SIGNOFF_TEMP"]) + 273.15
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    # DECK PARTS
    netlist_text = read(env["SIGNOFF_NETLIST"])
    bodies = netlists.subckt_bodies(netlist_text)
    analog_text = read(os.path.join(ROOT, "cells", "olpf_analog.spice"))
    core_text = read(os.path.join(ROOT, "cells", "olpf_core.spice"))
    with open(os.path.join(directory, "bench_parts.spice"), "w") as handle:
        handle.write(bench_parts())
    require_cells(bodies, ("olpf_r", "olpf_r1_trim", "olpf_ccii", "olpf_ota", "olpf_bias_trim"))
    network_caps, deck_caps = place_parasitics(bodies)
    nodes = {"VC": "cl_top", "VMID": "vmid", "VOUT": "cs_top", "FOLLOW": "follow", "VSS": "0", "VDD": "vdd"}
    nodes.update({f"{kind}{bit}": f"{kind.lower()}{bit}" for kind in ("CONN", "HOLD") for bit in range(3)})
    with open(os.path.join(directory, "block_parts.spice"), "w") as handle:
        handle.write(bank_instance(core_text, "xcl", "xcl", nodes) + "\n")
        handle.write(bank_instance(analog_text, "xcs", "xcs", nodes) + "\n")
        handle.write("* EXTRACTED PARASITICS OF OLPF_CORE\n" + deck_caps)
    base = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], os.path.join(directory, "bench_parts.spice")]

    # BLOCK SIMULATIONS
    blocks_log = run_deck("blocks.sp", "blocks", base + [os.path.join(directory, "block_parts.spice")], directory)
    r1_ohm = printed(blocks_log, "r1_ohm")
    r1_noise_v2 = printed(blocks_log, "r1_noise_v2")
    freqs, blocks, banks, x_impedance, x_per_n1, noise = load_blocks(directory)
    params = block_parameters(freqs, blocks, x_impedance, x_per_n1, r1_ohm)

    # NOISE CHECKS
    # Poly resistors must make noise, or every noise figure below reads low. A fully-on
    # nfet_g5v0d10v5 gets negative thermal noise from the kit, and none may be in the netlist.
    noise_ratio = r1_noise_v2 / (4 * BOLTZMANN * temperature_k * r1_ohm)
    print(f"r1_noise_ratio = {noise_ratio:.4f}")
    if not 0.8 < noise_ratio < 1.25:
        raise ResultError(f"R1 makes {noise_ratio:.2f} of its thermal noise")
    if "g5v0d10v5" in netlist_text.lower():
        raise ResultError("the netlist holds nfet_g5v0d10v5, whose noise the kit gets wrong")

    # MODEL
    model_fc = []
    networks = []
    for code in CODES:
        network = build_network(freqs, blocks, banks[code], network_caps)
        response = network.response()
        networks.append(network)
        model_fc.append(corner_frequency(freqs, response))
        write_curve(os.path.join(directory, f"model_response_code{code}.dat"), freqs,
                    {"gain_db": 20 * np.log10(np.abs(response)), "phase_deg": np.degrees(np.angle(response))})

    # OFFSET SAMPLES
    # signoff hands parameters over as decimals (30.0).
    requested = float(os.environ.get("SIGNOFF_OFFSET_SAMPLES", "0"))
    offset_samples = int(requested)
    if offset_samples != requested or offset_samples == 1 or offset_samples < 0:
        raise ResultError(f"offset_samples = {requested} is not a count of two or more")
    # Thirty copies in one deck hold over 5 GB, so they run in batches, each with a seed of its own.
    offset_log = ""
    for batch, first in enumerate(range(0, offset_samples, OFFSET_BATCH)):
        header = seeded_header(env["SIGNOFF_HEADER"], directory, OFFSET_SEED + batch)
        offset_log += run_deck("offset.sp", f"offset{batch}", [header] + base[1:], directory,
                               offset_deck_parts(first, min(first + OFFSET_BATCH, offset_samples)))

    # WHOLE IP
    run_noise = corner == "tt"
    ip_log = run_deck("whole_ip.sp", "whole_ip",
                      base + [os.path.join(ROOT, "cells", "olpf_analog.spice")], directory,
                      {"let run_noise = 0": f"let run_noise = {int(run_noise)}"})
    ip_fc = [printed(ip_log, f"fc{code}") for code in CODES]

    # FIGURES
    for name, scale, unit in (("r", 1e-3, "kohm"), ("r1", 1e-3, "kohm"), ("rx", 1e-3, "kohm"),
                              ("r1eff", 1e-3, "kohm"), ("gm", 1e6, "us"), ("tau", 1e6, "us")):
        print(f"model_{name}_{unit} = {params[name] * scale:.5g}")
    print(f"model_alpha_zp = {params['alpha_zp']:.5f}")
    print(f"model_alpha_zn = {params['alpha_zn']:.5f}")
    errors = []
    for code in CODES:
        error = 100 * (model_fc[code] - ip_fc[code]) / ip_fc[code]
        errors.append(abs(error))
        print(f"model_fc{code}_hz = {model_fc[code]:.1f}")
        print(f"transistor_fc{code}_hz = {ip_fc[code]:.1f}")
        print(f"corner_error_code{code}_pct = {error:+.3f}")
    print(f"model_tuning_ratio = {model_fc[0] / model_fc[7]:.4f}")
    print(f"corner_error_pct = {max(errors):.4f}")

    # TRIM LAW
    # Every code's corner moves as 1/t, with t from R1 and Rb at each TRIM code.
    ohms = trim_ohms(bodies, [env["SIGNOFF_HEADER"]], directory)
    law = trim_law(ohms["r1"], ohms["rb"], RX_SHARE)
    for trim in (0, 31):
        print(f"model_trim{trim}_t = {law[trim]:.4f}")
        print(f"model_fc0_trim{trim}_hz = {model_fc[0] / law[trim]:.1f}")

    # CLOSED FORM WITH THE BLOCK PARAMETERS
    low = int(np.argmin(np.abs(freqs - 100)))
    high = int(np.argmin(np.abs(freqs - 100e3)))
    for code in (0, 7):
        cl = (banks[code][0][low] / (2j * math.pi * freqs[low])).real
        cs = (banks[code][1][low] / (2j * math.pi * freqs[low])).real + LOAD_FARAD
        # The off switches leak enough to hide R_z at 100 Hz, so the zero is read at 100 kHz.
        rz_cu = (1 / banks[code][0][high]).real * cl
        closed = closed_form_response(freqs, params["r"], params["r1eff"], params["gm"], cl, cs,
                                      params["alpha_zp"], params["alpha_zn"], params["tau"], rz_cu)
        f0, q = ideal_corner(params["r"], params["r1eff"] / params["alpha_zp"], params["gm"], math.sqrt(cl * cs), 0)
        print(f"ideal_f0_code{code}_hz = {f0:.1f}")
        print(f"ideal_q = {q:.4f}")
        print(f"closed_form_fc{code}_hz = {corner_frequency(freqs, closed):.1f}")
        print(f"model_cl{code}_pf = {cl * 1e12:.3f}")
        print(f"model_cs{code}_pf = {cs * 1e12:.3f}")
        print(f"model_rz_cu{code}_us = {rz_cu * 1e6:.4f}")

    # NOISE
    # Small-signal .noise only, of the model and of the whole IP.
    if run_noise:
        for code in NOISE_CODES:
            table = read_table(os.path.join(directory, f"ip_noise_code{code}.dat"), ["frequency", "ip_noise"])
            density = model_noise(networks[code], blocks, banks[code], noise, temperature_k)
            model_at_ip = np.interp(np.log10(table["frequency"]), np.log10(freqs), density)
            write_curve(os.path.join(directory, f"noise_code{code}.dat"), table["frequency"],
                        {"model_v_rthz": model_at_ip, "transistors_v_rthz": table["ip_noise"]})
            for name, values in (("model", model_at_ip), ("transistors", table["ip_noise"])):
                at_1k = np.interp(3, np.log10(table["frequency"]), values)
                print(f"noise_code{code}_1k_{name}_nv_rthz = {at_1k * 1e9:.2f}")
                print(f"noise_code{code}_rms_{name}_uv = "
                      f"{integrated_noise(table['frequency'], values, *NOISE_BAND) * 1e6:.2f}")
    else:
        print(f"note: noise is not run at {corner}, only at tt")

    # OFFSET
    if offset_samples:
        inductor, output = model_offset(networks[0], offset_log, offset_samples)
        print(f"model_offset_mv = {inductor * 1e3:.3f}")
        print(f"model_vout_vin_mv = {output * 1e3:.3f}")

        # The Z+ error holds V_XY as well, since Y and the far end of R1 are held together.
        sigma = np.std(offset_currents(offset_log, offset_samples), axis=0, ddof=1)
        inductor, output = offset_sigma(params["r"], params["r1eff"] / params["alpha_zp"], 0.0,
                                        sigma[NODES.index("vc")], sigma[NODES.index("vout")],
                                        sigma[NODES.index("n1")])
        print(f"closed_form_offset_mv = {inductor * 1e3:.3f}")
        print(f"closed_form_vout_vin_mv = {output * 1e3:.3f}")
    else:
        print("note: offset is not run (offset_samples = 0)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ResultError, OSError, KeyError, ValueError, np.linalg.LinAlgError) as error:
        print(f"ERROR: model bench: {error}", file=sys.stderr)
        sys.exit(1)
