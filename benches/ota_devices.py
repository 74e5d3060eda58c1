#!/usr/bin/env python3
"""Run a deck that reads OTA devices by role, with the roles found in the netlist that signoff supplies.

An extracted trfc_ota renumbers its devices (X0, X1, ...) and may split one schematic device into
segments, so a deck cannot name them. The roles are found by connectivity from the OTA's ports,
which keep their names, and handed to the deck as ngspice variables (lists of device paths).
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

OTA_PORTS = ("vdd", "vss", "inp", "inn", "out", "vbp", "vcn", "vcp", "vbn")
MOS_MODELS = ("sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_hv_nmos")
NGSPICE_ERROR = re.compile(r"^\s*error\b|can't evaluate|no such vector|unknown subckt|could not find", re.IGNORECASE)


class NetlistError(ValueError):
    pass


# NETLIST
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$\s", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def ota_devices(text, cell="trfc_ota"):
    """MOS instances of one subcircuit: (name, drain, gate, source, bulk, model), lower case."""
    devices, ports, inside = [], None, False
    for line in logical_lines(text):
        fields = line.lower().split()
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == cell:
            if ports is not None:
                raise NetlistError(f"subcircuit {cell} is defined twice")
            ports, inside = fields[2:], True
        elif fields[0] == ".ends" and inside:
            inside = False
        elif inside and fields[0].startswith("x"):
            models = [field for field in fields[1:] if field in MOS_MODELS]
            if models:
                position = fields.index(models[0])
                if position != 5:
                    raise NetlistError(f"MOS instance without four nodes: {line!r}")
                devices.append((fields[0], *fields[1:5], models[0]))
    if ports is None:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    if inside:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    if ports != list(OTA_PORTS):
        raise NetlistError(f"subcircuit {cell} has ports {' '.join(ports)}, not {' '.join(OTA_PORTS)}")
    return devices


# ROLES
def _with(devices, model, gate, terminal):
    """Devices of a model whose gate is on gate and whose drain or source is on terminal; each with its other end."""
    found = []
    for name, drain, device_gate, source, _bulk, device_model in devices:
        if device_model != model or device_gate != gate or drain == source:
            continue
        if drain == terminal:
            found.append((name, source))
        elif source == terminal:
            found.append((name, drain))
    return found


def _diodes(devices, model, terminal):
    """Diode-connected devices of a model from terminal; each with its gate."""
    return [(name, gate) for name, drain, gate, source, _bulk, device_model in devices
            if device_model == model and gate != terminal and {drain, source} == {gate, terminal}]


def _one_net(found, role):
    if not found:
        raise NetlistError(f"no device found for {role}")
    nets = {net for _name, net in found}
    if len(nets) != 1:
        raise NetlistError(f"{role}: segments end on different nets {sorted(nets)}")
    return nets.pop()


def find_roles(devices):
    """Device names of each role, traced from the ports: tail node t, FVS gate fg and node s, folding node x1."""
    tail = _with(devices, "sg13_lv_pmos", "vbp", "vdd")
    t = _one_net(tail, "tail M0")
    fvs_diode = _diodes(devices, "sg13_lv_pmos", t)
    fg = _one_net(fvs_diode, "FVS diode MBR")
    fvs = [(name, net) for name, net in _with(devices, "sg13_lv_pmos", fg, t) if net != fg]
    s = _one_net(fvs, "FVS MB")
    inner = _with(devices, "sg13_hv_pmos", "inp", t)
    x1 = _one_net(inner, "inner input M1a")
    outer = _with(devices, "sg13_hv_pmos", "inp", s)
    _one_net(outer, "outer input M1b")
    branch = _with(devices, "sg13_lv_nmos", "vcn", x1)
    _one_net(branch, "cascode M5")
    output_branch = _with(devices, "sg13_lv_nmos", "vcn", "out")
    _one_net(output_branch, "cascode M6")
    roles = {"tail": tail, "fvs_diode": fvs_diode, "fvs": fvs, "inner": inner, "outer": outer,
             "branch": branch, "output_branch": output_branch}
    return {role: [name for name, _net in found] for role, found in roles.items()}


def _split(found, net, role):
    """Devices of found whose other end is on net, and the rest; each group must be there."""
    on_net = [(name, other) for name, other in found if other == net]
    rest = [(name, other) for name, other in found if other != net]
    if not on_net or not rest:
        raise NetlistError(f"{role}: expected devices both to {net} and elsewhere, found {found}")
    return on_net, rest


def schematic_devices(devices):
    """Segments of every schematic device that carries differential signal, keyed by its schematic name (M1a ... M12)."""
    tail = _one_net(_with(devices, "sg13_lv_pmos", "vbp", "vdd"), "tail M0")
    fg = _one_net(_diodes(devices, "sg13_lv_pmos", tail), "FVS diode MBR")
    s = _one_net([(name, net) for name, net in _with(devices, "sg13_lv_pmos", fg, tail) if net != fg], "FVS MB")
    found = {
        "M1a": _with(devices, "sg13_hv_pmos", "inp", tail),
        "M2a": _with(devices, "sg13_hv_pmos", "inn", tail),
        "M1b": _with(devices, "sg13_hv_pmos", "inp", s),
        "M2b": _with(devices, "sg13_hv_pmos", "inn", s),
    }
    x1, x2 = _one_net(found["M1a"], "inner input M1a"), _one_net(found["M2a"], "inner input M2a")
    d4, d3 = _one_net(found["M1b"], "outer input M1b"), _one_net(found["M2b"], "outer input M2b")
    found["M3a"], found["M3b"] = _split(_with(devices, "sg13_hv_nmos", d3, "vss"), x1, "recycling mirror M3")
    found["M4a"], found["M4b"] = _split(_with(devices, "sg13_hv_nmos", d4, "vss"), x2, "recycling mirror M4")
    found["M11"] = _with(devices, "sg13_lv_nmos", "vcn", d3)
    found["M12"] = _with(devices, "sg13_lv_nmos", "vcn", d4)
    found["M5"] = _with(devices, "sg13_lv_nmos", "vcn", x1)
    found["M6"] = _with(devices, "sg13_lv_nmos", "vcn", "out")
    y1 = _one_net(found["M5"], "cascode M5")
    found["M7"] = _with(devices, "sg13_lv_pmos", "vcp", y1)
    found["M8"] = _with(devices, "sg13_lv_pmos", "vcp", "out")
    p1, p2 = _one_net(found["M7"], "cascode M7"), _one_net(found["M8"], "cascode M8")
    found["M9"], found["M10"] = _split(_with(devices, "sg13_lv_pmos", y1, "vdd"), p1, "output mirror M9, M10")
    if _one_net(found["M10"], "output mirror M10") != p2:
        raise NetlistError(f"output mirror M10 does not feed M8's source {p2}")
    if _one_net(found["M6"], "cascode M6") != x2:
        raise NetlistError(f"cascode M6 does not sit on the folding node {x2}")
    for role in ("M11", "M12"):
        _one_net(found[role], f"diode cascode {role}")
    return {role: [name for name, _net in pairs] for role, pairs in found.items()}


def control_block(roles, devices, instance):
    """ngspice .control block: ROLE_saves lists the drain-current vectors, ROLE_ids sums their magnitudes, ROLE_cgg the gate capacitances."""
    models = {device[0]: device[5] for device in devices}
    lines = [".control"]
    for role, names in roles.items():
        paths = [f"@n.{instance}.{name}.n{models[name]}" for name in names]
        lines.append(f"set {role}_saves = ( {' '.join(path + '[ids]' for path in paths)} )")
        lines.append(f'set {role}_ids = "{" + ".join(f"abs({path}[ids])" for path in paths)}"')
        lines.append(f'set {role}_cgg = "{" + ".join(f"{path}[cgg]" for path in paths)}"')
    lines.append(".endc")
    return "\n".join(lines) + "\n"


# DECK
def compose(deck, *includes):
    """The deck with signoff's header, cells and further files after its title, its own includes made absolute."""
    lines = Path(deck).read_text().splitlines()
    if not lines or lines[0].startswith("."):
        raise NetlistError(f"{deck}: a deck begins with its title line")
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            line = f".include {(Path(deck).parent / match.group(1)).resolve()}"
        body.append(line)
    return "\n".join([lines[0], *(f".include {path}" for path in includes), *body]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--instance", default="xdut.xota", help="path of the OTA instance in the deck")
    args = parser.parse_args(argv)

    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"ota_devices: {missing.args[0]} is not set; run this as a signoff command bench", file=sys.stderr)
        return 2
    try:
        devices = ota_devices(Path(netlist).read_text())
        roles = find_roles(devices)
        devices_file = work / "ota_devices.spice"
        devices_file.write_text(control_block(roles, devices, args.instance))
        run = work / "run.sp"
        run.write_text(compose(args.deck, header, netlist, devices_file))
    except (OSError, NetlistError) as error:
        print(f"ota_devices: {error}", file=sys.stderr)
        return 1

    result = subprocess.run(["ngspice", "-b", str(run)], cwd=work, capture_output=True, text=True)
    (work / "ngspice.log").write_text(result.stdout + result.stderr)
    sys.stdout.write(result.stdout)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if NGSPICE_ERROR.search(line)]
    if result.returncode != 0 or errors:
        print(f"ota_devices: ngspice exit {result.returncode}; {errors[:3]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
