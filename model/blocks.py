import math
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import settle  # noqa: E402

NGSPICE = ("ngspice", "-b")
HANG_GUARD = 900  # s, a run that takes longer has hung
DEFAULT_INPUTS = (0.2, 0.4, 0.6)
SIGNAL_RANGE = (0.2, 0.6)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)


class SimulationError(Exception):
    pass


# ENVIRONMENT
def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run the model through signoff")
    return value


def run_folder():
    return Path(setting("SIGNOFF_DIR"))


def label(voltage):
    return f"{voltage:.2f}".replace(".", "v")


def inputs():
    """Channel voltages to evaluate, from MODEL_INPUTS; both ends of the range are always kept."""
    text = os.environ.get("MODEL_INPUTS", "")
    try:
        chosen = [float(word) for word in text.replace(",", " ").split()] or list(DEFAULT_INPUTS)
    except ValueError:
        raise SimulationError(f"MODEL_INPUTS is not a list of voltages: {text!r}") from None
    voltages = sorted({round(voltage, 3) for voltage in chosen + list(SIGNAL_RANGE)})
    if voltages[0] < SIGNAL_RANGE[0] or voltages[-1] > SIGNAL_RANGE[1]:
        raise SimulationError(f"MODEL_INPUTS leaves the signal range: {text!r}")
    return voltages


# OTA DEVICES FROM THE NETLIST
def spice_number(text):
    match = NUMBER.fullmatch(text.strip("'\""))
    if not match:
        raise SimulationError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def subcircuit(text, name):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body, inside = [], False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return body
        elif inside:
            body.append(line)
    raise SimulationError(f"netlist has no complete subcircuit {name}")


def transistors(lines):
    """Device, terminals and W, L (um), finger count and multiplicity of each kit transistor."""
    devices = []
    for line in lines:
        if not line[:1].lower() == "x":
            continue
        words = shlex.split(line)
        model = next((word for word in words[5:6] if word.startswith("sky130_fd_pr__")), None)
        if model is None or "fet" not in model:
            continue
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        try:
            width, length = spice_number(values["w"]), spice_number(values["l"])
        except KeyError:
            raise SimulationError(f"transistor without W or L: {line!r}") from None
        devices.append({
            "device": model.removeprefix("sky130_fd_pr__"),
            "drain": words[1], "gate": words[2], "source": words[3],
            "width": width, "length": length,
            "fingers": round(spice_number(values.get("nf", "1"))),
            "count": spice_number(values.get("mult", "1")) * spice_number(values.get("m", "1")),
        })
    return devices


def side(devices, device, gate, channel):
    """Summed gate area, width and fingers of the devices of one kind with this gate and a
    channel terminal on the given net."""
    chosen = [item for item in devices if item["device"] == device and item["gate"] == gate
              and channel in (item["drain"], item["source"])]
    if not chosen:
        raise SimulationError(f"amux_ota has no {device} with gate {gate} on {channel}")
    lengths = {item["length"] for item in chosen}
    if len(lengths) != 1:
        raise SimulationError(f"amux_ota {device} on gate {gate} mixes lengths {sorted(lengths)}")
    return {
        "area": sum(item["width"] * item["length"] * item["count"] for item in chosen),
        "width": sum(item["width"] * item["count"] for item in chosen),
        "length": lengths.pop(),
        "fingers": round(sum(item["fingers"] * item["count"] for item in chosen)),
    }


def ota_sizes(netlist):
    devices = transistors(subcircuit(Path(netlist).read_text(), "amux_ota"))
    return {
        "pair_inp": side(devices, "pfet_01v8", "inp", "x"),
        "pair_inn": side(devices, "pfet_01v8", "inn", "d"),
        "mirror_d": side(devices, "nfet_01v8", "d", "d"),
        "mirror_x": side(devices, "nfet_01v8", "d", "x"),
        "stage": side(devices, "nfet_01v8", "x", "out"),
    }


def replica(size):
    """Instance parameters of a replica with the summed width, split into its fingers."""
    width, fingers = size["width"], size["fingers"]
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"L={size['length']:g} W={width:g} nf={fingers} "
            f"ad={drains * finger * 0.29:g} as={sources * finger * 0.29:g} "
            f"pd={2 * drains * (finger + 0.29):g} ps={2 * sources * (finger + 0.29):g} "
            f"nrd={0.29 / width:g} nrs={0.29 / width:g} sa=0 sb=0 sd=0 mult=1 m=1")


# DECKS
def compose(name, substitutions):
    """The deck with signoff's header and cells ahead of it and its own includes made absolute."""
    lines = (ROOT / "bench" / f"{name}.spice").read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"] and not os.path.isabs(words[1]):
            line = f".include {ROOT / words[1]}"
        body.append(line)
    text = "\n".join([lines[0], f".include {setting('SIGNOFF_HEADER')}",
                      f".include {setting('SIGNOFF_NETLIST')}"] + body) + "\n"
    for key, value in substitutions.items():
        text = text.replace(f"@{key}@", value)
    leftover = re.search(r"@[A-Z]+@", text)
    if leftover:
        raise SimulationError(f"{name}: placeholder {leftover[0]} was not filled")
    return text


def write_init(folder):
    """The kit's ngspice start-up lines, which set the W and nf convention of its models,
    and one thread."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/ngspice/spinit")
    if not kit.is_file():
        raise SimulationError(f"{kit}: missing, check PDK_ROOT")
    (folder / ".spiceinit").write_text(kit.read_text() + "set num_threads=1\n")


def simulate(name, substitutions=None):
    """Run one deck in the run folder and return its output."""
    folder = run_folder()
    write_init(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(compose(name, substitutions or {}))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(NGSPICE + (deck.name,), cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=HANG_GUARD)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice hung for {HANG_GUARD} s") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    for line in output.splitlines():
        if line.lstrip().startswith("Error") or "failed!" in line or "simulation(s) aborted" in line:
            raise SimulationError(f"{name}: {line.strip()} (see {name}.log)")
    return output


def records(output, name, tag, keys):
    """Every 'tag key=value ...' line of a deck, each with all of its keys finite."""
    found = []
    for line in output.splitlines():
        words = line.split()
        if words[:1] != [tag]:
            continue
        fields = {}
        for word in words[1:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise SimulationError(f"{name}: unparsed field {word!r} in {line!r}")
            try:
                fields[key] = float(value)
            except ValueError:
                raise SimulationError(f"{name}: {key} is not a number in {line!r}") from None
            if not math.isfinite(fields[key]):
                raise SimulationError(f"{name}: {key} is not finite in {line!r}")
        missing = [key for key in keys if key not in fields]
        if missing:
            raise SimulationError(f"{name}: {', '.join(missing)} missing in {line!r}")
        found.append(fields)
    if not found:
        raise SimulationError(f"{name}: printed no '{tag}' line")
    return found


def single(rows, tag):
    if len(rows) != 1:
        raise SimulationError(f"expected one '{tag}' line, got {len(rows)}")
    return rows[0]


def by_input(rows, name, voltages, keys, unit_keys):
    """One row for each input voltage, renamed to key_LABEL_unit."""
    figures = {}
    seen = {round(row["vin"], 3): row for row in rows}
    for voltage in voltages:
        if round(voltage, 3) not in seen or len(rows) != len(voltages):
            raise SimulationError(f"{name}: expected one line at each of {voltages}, got {sorted(seen)}")
        row = seen[round(voltage, 3)]
        for key, unit in zip(keys, unit_keys):
            figures[f"{key}_{label(voltage)}_{unit}"] = row[f"{key}_{unit}"]
    return figures


def columns(path, names):
    """The columns of a wrdata file, which must have one column for each name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: unparsed ({error})") from None
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise SimulationError(f"{path}: expected {', '.join(names)} columns")
    return data.T


def noise_spectrum(path):
    frequency, density = columns(path, ("frequency", "density"))
    return frequency, density


# BLOCK FIGURES
def node_figures(output, voltages):
    """dQ/dV between the buffer's nodes, one column for each driven node, and the
    conductances that the model takes from them: the second stage's gm, the output
    conductance, the nulling resistor and the drain conductances of the pair and the mirror."""
    rows, columns = ("tail", "d", "x", "nz", "out"), ("inp", "tail", "d", "x", "nz", "out")
    keys, units = rows * 2, ("pf",) * len(rows) + ("us",) * len(rows)
    fields = ("vin",) + tuple(f"{key}_{unit}" for key, unit in zip(keys, units))
    driven = {column: by_input(records(output, "model_nodes", f"drive_{column}", fields), "model_nodes",
                               voltages, keys, units) for column in columns}
    figures = {}
    for voltage in voltages:
        name = label(voltage)

        def admittance(row, column, unit):
            return driven[column][f"{row}_{name}_{unit}"]

        for column in columns:
            for row in rows:
                figures[f"cap_{row}_{column}_{name}_pf"] = admittance(row, column, "pf")

        # Each conductance is the current that a held node takes while another is driven:
        # x takes -1 / R from nz, and the tail takes -gds from the drain of each pair device.
        nulling = -admittance("x", "nz", "us")
        if not nulling > 0:
            raise SimulationError(f"model_nodes: no conductance from nz to x at {voltage:g} V")
        figures[f"null_{name}_kohm"] = 1e3 / nulling
        figures[f"gm_stage_{name}_us"] = admittance("out", "x", "us")
        figures[f"g_out_{name}_us"] = admittance("out", "out", "us")
        figures[f"gds_pair_x_{name}_us"] = -admittance("tail", "x", "us")
        figures[f"gds_pair_d_{name}_us"] = -admittance("tail", "d", "us")
        figures[f"gds_mirror_x_{name}_us"] = (admittance("x", "x", "us") - nulling
                                              - figures[f"gds_pair_x_{name}_us"])
    return figures


def measure(voltages):
    """Block figures at the run's corner, and the output noise spectrum at each input."""
    folder = run_folder()
    for stale in ["settling.txt", "settling_ref.txt"] + [f"noise_{voltage:.2f}.txt" for voltage in voltages]:
        (folder / stale).unlink(missing_ok=True)
    sizes = ota_sizes(setting("SIGNOFF_NETLIST"))
    listed = " ".join(f"{voltage:.2f}" for voltage in voltages)
    figures = {f"{key}_um2": value["area"] for key, value in sizes.items()}

    # Switch
    output = simulate("model_switch", substitutions={"INPUTS": listed})
    for direction in ("rise", "fall"):
        row = single(records(output, "model_switch", direction, ("delay_ns", "pedestal_mv", "tau_ns")), direction)
        figures.update({f"{key}_{direction}_{unit}": row[f"{key}_{unit}"]
                        for key, unit in (("delay", "ns"), ("pedestal", "mv"), ("tau", "ns"))})
    keys, units = ("path", "core", "clamp", "com"), ("ohm", "ohm", "na", "na")
    rows = records(output, "model_switch", "path", ("vin",) + tuple(f"{key}_{unit}" for key, unit in zip(keys, units)))
    figures.update(by_input(rows, "model_switch", voltages, keys, units))

    # Buffer
    substitutions = {"INPUTS": listed, "PAIR": replica(sizes["pair_inp"]), "MIRROR": replica(sizes["mirror_d"]),
                     "STAGE": replica(sizes["stage"])}
    output = simulate("model_ota", substitutions=substitutions)
    keys = ("offset", "gm_pair", "gm_mirror", "id_pair", "id_mirror", "gm_stage_replica", "id_stage", "tail", "d", "x")
    units = ("mv", "us", "us", "ua", "ua", "us", "ua", "v", "v", "v")
    rows = records(output, "model_ota", "ota", ("vin",) + tuple(f"{key}_{unit}" for key, unit in zip(keys, units)))
    figures.update(by_input(rows, "model_ota", voltages, keys, units))

    output = simulate("model_nodes", substitutions={"INPUTS": listed})
    figures.update(node_figures(output, voltages))

    # Noise of the whole channel
    output = simulate("model_noise", substitutions={"INPUTS": listed})
    records(output, "model_noise", "noise", ("vin",))
    spectra = {voltage: noise_spectrum(folder / f"noise_{voltage:.2f}.txt") for voltage in voltages}

    # Whole chain, the settling bench itself
    simulate("settling")
    figures.update(settle.measure(folder))
    return figures, spectra
