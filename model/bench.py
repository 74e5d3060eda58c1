#!/usr/bin/env python3
"""Model bench: block simulations at the corner, the channel model built from them, and a fresh .noise of the channel."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import ota_devices  # noqa: E402
from channel import OTA_ROLES, Channel, Device, ModelError, Ota  # noqa: E402
from noise_integral import BAND_HZ, SpectrumError, integrate, read_spectrum  # noqa: E402

# a vector that a deck asks for and ngspice lacks is only a warning there
NGSPICE_ERROR = re.compile(ota_devices.NGSPICE_ERROR.pattern + r"|checkvalid", re.IGNORECASE)
DEVICE_QUANTITIES = ("ids", "gm", "gmb", "gds", "cgg", "cgd", "cdd", "css", "nf", "lp_nfa", "lp_nfb", "lp_nfc", "lp_ef", "lp_tox", "lp_epsrox", "lp_fnt")
FIGURE = re.compile(r"^\s*(@?[\w.\[\]@]+)\s*=\s*(\S+)\s*$")


NOISE_GROUPS = {"input_pairs": ("M1a", "M2a", "M1b", "M2b"), "recycling_mirrors": ("M3a", "M3b", "M4a", "M4b"),
                "output_mirror": ("M9", "M10"), "cascodes": ("M5", "M6", "M7", "M8", "M11", "M12"),
                "pseudo_res": ("pseudo_res_gn", "pseudo_res_gp")}


class BenchError(RuntimeError):
    pass


# SIMULATION
def run_deck(work, name, text):
    """Write a deck in its own folder, run ngspice and return the name = number lines it printed."""
    folder = work / name
    folder.mkdir(exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if NGSPICE_ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice exit {result.returncode}; {errors[:3]}")
    return folder, figures(result.stdout)


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2).rstrip(","))
            except ValueError:
                continue
    return values


def need(values, name, deck):
    if name not in values or not math.isfinite(values[name]):
        raise BenchError(f"{deck}: no figure {name} in the simulation's output")
    return values[name]


def header(environment):
    return f".include {environment['header']}\n.include {environment['netlist']}\n.include {ROOT / 'benches' / 'fixture.spice'}\n"


SUPPLY = "vss vss 0 0\nvdd vdd 0 {vdd}\nxsource ibias vss bias_source\nxbias vdd vss ibias vbp vcn vcp vbn cascode_bias\nxref vdd vss vbn vref ref_follower\n"


# OTA IN THE CHANNEL'S BIAS
def ota_deck(environment, segments, models):
    prints = []
    for role in OTA_ROLES:
        for name in segments[role]:
            path = f"@n.xota.{name}.n{models[name]}"
            prints.append("print " + " ".join(f"{path}[{quantity}]" for quantity in DEVICE_QUANTITIES))
    body = "\n".join(prints)
    return (f"Ascivo model: OTA in the channel's bias, unity gain at vref\n{header(environment)}{SUPPLY}"
            "xota vdd vss vref out out vbp vcn vcp vbn trfc_ota\nxload out vss sampling_load\n"
            f".control\nop\nlet vref_v = v(vref)\nlet out_v = v(out)\necho \"vref_v = $&vref_v\"\necho \"out_v = $&out_v\"\n{body}\n.endc\n.end\n")


def ota_from(values, segments, models, devices):
    terminals = {device[0]: device[1:5] for device in devices}
    roles, gate_capacitance, output_capacitance = {}, {"inp": 0.0, "inn": 0.0}, 0.0
    for role in OTA_ROLES:
        roles[role] = []
        for name in segments[role]:
            path = f"@n.xota.{name}.n{models[name]}"
            value = {quantity: need(values, f"{path}[{quantity}]", "ota") for quantity in DEVICE_QUANTITIES}
            roles[role].append(Device(name=name, ids=abs(value["ids"]), gm=abs(value["gm"]), gmb=abs(value["gmb"]),
                                      gds=abs(value["gds"]), fingers=int(round(value["nf"])), nfa=value["lp_nfa"],
                                      nfb=value["lp_nfb"], nfc=value["lp_nfc"], ef=value["lp_ef"], tox=value["lp_tox"],
                                      epsrox=value["lp_epsrox"], cgd=abs(value["cgd"]), fnt=value["lp_fnt"]))
            drain, gate, source, _bulk = terminals[name]
            if gate in gate_capacitance:
                gate_capacitance[gate] += abs(value["cgg"])
            if drain == "out":
                output_capacitance += abs(value["cdd"])
            if source == "out":
                output_capacitance += abs(value["css"])
    folding = {net for name in segments["M6"] for net in (terminals[name][0], terminals[name][2])} - {"out"}
    if len(folding) != 1:
        raise BenchError(f"ota: cascode M6 does not end on one folding node, {sorted(folding)}")
    return Ota(roles), gate_capacitance, output_capacitance, folding.pop()


def wire_capacitance(text, cell, node, others=None):
    """Sum of the capacitors from a node to others (any node if None) inside a subcircuit: the extracted OTA's wires, none in a schematic."""
    total, inside = 0.0, False
    for line in ota_devices.logical_lines(text):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("c") and len(fields) >= 4 and node in fields[1:3]:
            other = fields[2] if fields[1] == node else fields[1]
            if others is None or other in others:
                total += spice_number(fields[3])
    return total


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*", text.lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# CAPACITORS
def wire_loads(channel_text):
    """The channel's wire loads on gp and gn, as the lines that place them (kit cparasitic)."""
    loads = {}
    for line in ota_devices.logical_lines(channel_text):
        fields = line.lower().split()
        if fields[0].startswith("x") and "cparasitic" in fields:
            nodes = fields[1:fields.index("cparasitic")]
            for node in ("gp", "gn"):
                if node in nodes:
                    loads.setdefault(node, []).append(" ".join(fields[fields.index("cparasitic"):]))
    for node in ("gp", "gn"):
        if node not in loads:
            raise BenchError(f"ip/ecg_channel.spice: no wire load on {node}")
    return loads


def caps_deck(environment, loads):
    """Each capacitor driven alone at 10 Hz, its other end held by a 0 V source."""
    lines = ["Ascivo model: coupling capacitors, wire loads and sampling load at 10 Hz", header(environment).rstrip()]
    probes = {"cin_gp": "xc1 drive1 0 sense1 0 0 0 coupling_caps", "cin_gn": "xc2 0 drive2 0 sense2 0 0 coupling_caps",
              "cf_gn": "xc3 0 0 0 sense3 drive3 0 coupling_caps", "cf_gp": "xc4 0 0 sense4 0 0 drive4 coupling_caps",
              "load": "xc5 drive5 sense5 sampling_load"}
    for index, node in enumerate(("gp", "gn")):
        for number, load in enumerate(loads[node]):
            probes[f"wire_{node}_{number}"] = f"xw{index}{number} drive{6 + 2 * index + number} sense{6 + 2 * index + number} {load}"
    checks = []
    for key, instance in probes.items():
        number = re.search(r"drive(\d+)", instance).group(1)
        lines += [instance, f"vdrive{number} drive{number} 0 dc 0 ac 1", f"vsense{number} sense{number} 0 0"]
        checks.append(f"let {key} = abs(imag(i(vsense{number}))) / (2 * pi * 10)\necho \"{key} = $&{key}\"")
    lines += [".control", "ac lin 1 10 10", *checks, ".endc", ".end"]
    return "\n".join(lines) + "\n", list(probes)


# PSEUDO-RESISTOR AND RESTORE SWITCHES
def pseudo_res_deck(environment, vref):
    return (f"Ascivo model: pseudo-resistor admittance at vref\n{header(environment)}"
            f"xa a1 b1 pseudo_res\nva1 a1 0 dc {vref} ac 1\nvb1 b1 0 dc {vref}\n"
            f"xb a2 b2 pseudo_res\nva2 a2 0 dc {vref}\nvb2 b2 0 dc {vref} ac 1\n"
            ".control\nac lin 1 1m 1m\nlet conductance = -real(i(va1))\necho \"conductance = $&conductance\"\n"
            "ac lin 1 10 10\nlet c_a = -imag(i(va1)) / (2 * pi * 10)\nlet c_b = -imag(i(vb2)) / (2 * pi * 10)\n"
            "echo \"c_a = $&c_a\"\necho \"c_b = $&c_b\"\n.endc\n.end\n")


def restore_deck(environment, vref):
    return (f"Ascivo model: open restore switches at vref\n{header(environment)}{SUPPLY}"
            f"vout out vss {vref}\nvgp gp vss dc {vref} ac 1\nvgn gn vss dc {vref}\n"
            f"xrestore vdd vss vbn vref out out gp gn fast_restore\n"
            ".control\nop\nlet supply = v(vdd)\nlet released = (v(xrestore.switch_gate) gt 0.9 * supply) and (v(xrestore.bridge) lt 0.1 * supply)\n"
            "echo \"released = $&released\"\n"
            "ac lin 1 10 10\nlet c_gp = -imag(i(vgp)) / (2 * pi * 10)\necho \"c_gp = $&c_gp\"\n"
            "alter @vgp[acmag] = 0\nalter @vgn[acmag] = 1\nac lin 1 10 10\nlet c_gn = -imag(i(vgn)) / (2 * pi * 10)\necho \"c_gn = $&c_gn\"\n"
            ".endc\n.end\n")


# CHANNEL ON TRANSISTORS
def channel_deck(environment, deck):
    return ota_devices.compose(ROOT / "benches" / deck, environment["header"], environment["netlist"])


# MODEL
def build(environment):
    work = environment["work"]
    netlist_text = Path(environment["netlist"]).read_text()
    devices = ota_devices.ota_devices(netlist_text)
    segments = ota_devices.schematic_devices(devices)
    models = {device[0]: device[5] for device in devices}

    _folder, values = run_deck(work, "ota", ota_deck(environment, segments, models))
    vref = need(values, "vref_v", "ota")
    if abs(need(values, "out_v", "ota") - vref) > 0.05:
        raise BenchError(f"ota: output {values['out_v']:.4f} V is more than 50 mV from vref {vref:.4f} V")
    ota, gates, ota_output, folding = ota_from(values, segments, models, devices)
    ota.folding_wire = wire_capacitance(netlist_text, "trfc_ota", "inn", {folding})

    loads = wire_loads((ROOT / "ip" / "ecg_channel.spice").read_text())
    caps_text, probes = caps_deck(environment, loads)
    _folder, caps = run_deck(work, "caps", caps_text)
    capacitance = {probe: need(caps, probe, "caps") for probe in probes}
    wire = {node: sum(value for probe, value in capacitance.items() if probe.startswith(f"wire_{node}_")) for node in ("gp", "gn")}

    _folder, pseudo = run_deck(work, "pseudo_res", pseudo_res_deck(environment, vref))
    conductance = need(pseudo, "conductance", "pseudo_res")
    c_a, c_b = need(pseudo, "c_a", "pseudo_res"), need(pseudo, "c_b", "pseudo_res")

    _folder, restore = run_deck(work, "restore", restore_deck(environment, vref))
    if need(restore, "released", "restore") != 1:
        raise BenchError("restore: the block is not released at its operating point")
    c_restore = {node: need(restore, f"c_{node}", "restore") for node in ("gp", "gn")}

    wires = {name: wire_capacitance(netlist_text, "trfc_ota", node, others) for name, node, others in (
        ("inp", "inp", None), ("inn", "inn", None), ("out", "out", None), ("inputs", "inp", {"inn"}),
        ("inn_out", "inn", {"out"}), ("inp_out", "inp", {"out"}))}
    # the wire between the inputs carries the OTA's differential input alone, so it counts twice
    extracted = {"inp": wires["inp"] - wires["inp_out"] + wires["inputs"], "inn": wires["inn"] - wires["inn_out"] + wires["inputs"],
                 "out": wires["out"] - wires["inn_out"] - wires["inp_out"], "inn_out": wires["inn_out"], "inp_out": wires["inp_out"]}
    sources = {"vref_v": vref, "cin_gp": capacitance["cin_gp"], "cf_gp": capacitance["cf_gp"],
               "gates_gp": gates["inp"], "gates_gn": gates["inn"], "wire_gp": wire["gp"], "wire_gn": wire["gn"],
               "restore_gp": c_restore["gp"], "restore_gn": c_restore["gn"], "pseudo_res_a": c_a, "pseudo_res_b": c_b,
               "ota_wires_inp": extracted["inp"], "ota_wires_inn": extracted["inn"], "ota_wires_out": extracted["out"],
               "ota_wires_inn_out": extracted["inn_out"], "ota_wires_inp_out": extracted["inp_out"],
               "ota_output": ota_output, "sampling_load": capacitance["load"]}
    return Channel(
        corner=environment["corner"], temp_c=environment["temp"],
        cin=capacitance["cin_gn"],
        cf=capacitance["cf_gn"] + c_a + extracted["inn_out"],  # the gn-side pseudo-resistor lies across Cf
        cp_gn=gates["inn"] + wire["gn"] + c_restore["gn"] + extracted["inn"],
        c_gp=capacitance["cin_gp"] + capacitance["cf_gp"] + c_a + gates["inp"] + wire["gp"] + c_restore["gp"] + extracted["inp"] + extracted["inp_out"],
        conductance=conductance,
        c_load=capacitance["load"] + ota_output + extracted["out"] + (c_b - c_a),
        ota=ota, sources=sources)


def channel_noise(folder):
    spectrum = folder / "noise_spectrum.txt"
    if not spectrum.exists():
        raise BenchError(f"{folder.name}: no noise_spectrum.txt, the operating point failed its check")
    return read_spectrum(spectrum)


def transistors(environment):
    work = environment["work"]
    noise_folder, _values = run_deck(work, "channel_noise", channel_deck(environment, "noise.sp"))
    frequency, density = channel_noise(noise_folder)
    _folder, ac = run_deck(work, "channel_ac", channel_deck(environment, "ac.sp"))
    return frequency, density, {name: need(ac, name, "channel_ac") for name in ("gain_db", "f_hp_hz", "f_lp_hz")}


def environment_from(variables):
    try:
        return {"work": Path(variables["SIGNOFF_DIR"]), "header": variables["SIGNOFF_HEADER"],
                "netlist": variables["SIGNOFF_NETLIST"], "corner": variables["SIGNOFF_CORNER"],
                "temp": float(variables["SIGNOFF_TEMP"]), "vdd": float(variables["SIGNOFF_VDD"])}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this as a signoff command bench")
    except ValueError as error:
        raise BenchError(f"corner variables: {error}")


def main(argv=None):
    try:
        environment = environment_from(os.environ)
        model = build(environment)
        frequency, density, measured = transistors(environment)
        transistor_noise = integrate(frequency, density)
        band = np.geomspace(*BAND_HZ, 400)
        model_noise = integrate(band, model.input_noise(band))
        f_hp, f_lp = model.corners()
        model.save(environment["work"] / "model.json")
        np.savetxt(environment["work"] / "model_noise_spectrum.txt", np.column_stack([frequency, model.input_noise(frequency)]))
    except (BenchError, ModelError, SpectrumError, ota_devices.NetlistError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print(f"noise_uvrms = {transistor_noise * 1e6:.4f}")
    print(f"model_noise_uvrms = {model_noise * 1e6:.4f}")
    print(f"noise_error_pct = {abs(model_noise / transistor_noise - 1) * 100:.3f}")
    print(f"gain_db = {measured['gain_db']:.4f}")
    print(f"model_gain_db = {20 * math.log10(abs(model.transfer(10.0))):.4f}")
    print(f"f_hp_hz = {measured['f_hp_hz']:.6g}")
    print(f"model_f_hp_hz = {f_hp:.6g}")
    print(f"f_lp_hz = {measured['f_lp_hz']:.6g}")
    print(f"model_f_lp_hz = {f_lp:.6g}")
    print(f"model_dc_gain_db = {20 * math.log10(model.ota.dc_gain):.2f}")
    shares = model.output_noise_shares(band)
    for group, roles in NOISE_GROUPS.items():
        power = integrate(band, np.sqrt(sum(shares[role] for role in roles))) ** 2
        print(f"model_share_{group}_pct = {100 * power / integrate(band, np.sqrt(model.output_noise_psd(band))) ** 2:.1f}")
    print(f"model_gm_us = {model.ota.transconductance * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
