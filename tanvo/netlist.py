"""Schematic netlists of the VGA cells, written from the sizes file."""

from pathlib import Path

from tanvo import sizes

NMOS = ("nfet_01v8",)
NMOS_LVT = ("nfet_01v8_lvt",)
PMOS = ("pfet_01v8",)
PMOS_LVT = ("pfet_01v8_lvt",)
POLY = ("res_high_po_0p35",)
MIM = ("cap_mim_m3_1",)

SCHEMA = {
    "stage1": {
        "device": {
            "input": NMOS_LVT,
            "neutraliser": NMOS_LVT,
            "tail": NMOS,
            "i1_reference": NMOS,
            "tail_reference": NMOS,
            "tail_feed": PMOS,
            "bypass": NMOS,
            "bypass_replica": NMOS,
            "bypass_feed": PMOS,
            "dead_band": NMOS,
            "i1_copy": NMOS,
            "i1_diode": PMOS,
            "law_reference": NMOS,
            "law_a": NMOS,
            "law_b": PMOS,
            "law_diode": PMOS,
            "law_turn": PMOS,
            "law_copy": PMOS,
            "law_return": NMOS,
            "replica_return": NMOS,
            "load": PMOS,
            "follower": NMOS,
            "follower_sink": NMOS,
            "share": PMOS,
            "replica_load": PMOS,
            "replica_follower": NMOS,
            "replica_sink": NMOS,
            "replica_target": NMOS,
            "bias_reference": NMOS,
            "amp_tail": NMOS,
            "level_tail": NMOS,
            "amp_input": NMOS,
            "amp_load": PMOS,
            "header": PMOS,
        },
        "resistor": {
            "degeneration": POLY,
            "follower": POLY,
            "replica_follower": POLY,
            "sense": POLY,
            "level_zero": POLY,
        },
        "capacitor": {
            "sense": MIM,
            "share_compensation": MIM,
            "level_compensation": MIM,
            "level_miller": MIM,
        },
    },
    "post": {
        "scalars": {"degeneration_strips": (int, 1, 40)},
        "device": {
            "input": NMOS + NMOS_LVT,
            "tail": NMOS,
            "current_source": PMOS,
            "follower": NMOS_LVT + NMOS,
            "follower_sink": NMOS,
            "reference_pass": PMOS,
            "reference_copy": PMOS,
            "tail_reference": NMOS,
            "reference_input": PMOS_LVT,
            "reference_load": NMOS_LVT,
            "bias_reference": NMOS,
            "bias_copy": NMOS,
            "bias_diode": PMOS,
            "reference_tail": PMOS,
            "amp_tail": NMOS,
            "amp_input": NMOS_LVT + NMOS,
            "amp_load": PMOS,
        },
        "resistor": {
            "degeneration": POLY,
            "load": POLY,
            "reference": POLY,
            "sense": POLY,
        },
        "capacitor": {
            "neutraliser": MIM,
            "degeneration": MIM,
            "cmfb_compensation": MIM,
            "reference_compensation": MIM,
        },
    },
}

PORTS = {
    "vga_stage1": "VDD VSS INP INN OUTP OUTN I1 I2 IB VCM",
    "vga_post": "VDD VSS INP INN OUTP OUTN VREF VOCM IB",
}

# instance, role, then drain gate source bulk (a device), two ends (a resistor, the third
# terminal is the substrate) or top and bottom plate (a capacitor); a resistor may name the
# scalar that counts its strips in parallel, numbered from 1 after the instance name
STAGE1 = {
    "device": [
        ("MR1", "i1_reference", "I1 I1 VSS VSS"),
        ("MRT", "tail_reference", "IT IT VSS VSS"),
        ("MR2", "law_reference", "I2 I2 VSS VSS"),
        ("MRB", "bias_reference", "IB IB VSS VSS"),
        ("M1A", "input", "OUTN INP SA VSS"),
        ("M1B", "input", "OUTP INN SB VSS"),
        ("MNA", "neutraliser", "OUTP INP OUTP VSS"),
        ("MNB", "neutraliser", "OUTN INN OUTN VSS"),
        ("MTA", "tail", "SA IT VSS VSS"),
        ("MTB", "tail", "SB IT VSS VSS"),
        ("MB", "bypass", "SA NBG SB VSS"),
        ("MBR", "bypass_replica", "NBG NBG MID VSS"),
        ("MBF", "bypass_feed", "NBG NSH VDD VDD"),
        ("MDB", "dead_band", "NBG IT VSS VSS"),
        ("MC", "i1_copy", "NP1 I1 VSS VSS"),
        ("MCD", "i1_diode", "NP1 NP1 VDD VDD"),
        ("MTF", "tail_feed", "IT NP1 VDD VDD"),
        ("MLB", "law_b", "NT NP1 VDD VDD"),
        ("MLA", "law_a", "NT I2 VSS VSS"),
        ("MLD", "law_diode", "NT NT VDD VDD"),
        ("MLT", "law_turn", "NTD NT VDD VDD"),
        ("MLR", "law_return", "NTD NTD VSS VSS"),
        ("MLC", "law_copy", "NTR NT VDD VDD"),
        ("MRR", "replica_return", "NTR NTR VSS VSS"),
        ("MPA", "load", "OUTN GA VSRC VSRC"),
        ("MPB", "load", "OUTP GB VSRC VSRC"),
        ("MFA", "follower", "VDD OUTN FA VSS"),
        ("MFB", "follower", "VDD OUTP FB VSS"),
        ("MSA", "follower_sink", "GA NTD VSS VSS"),
        ("MSB", "follower_sink", "GB NTD VSS VSS"),
        ("MHA", "share", "OUTN NSH VDD VDD"),
        ("MHB", "share", "OUTP NSH VDD VDD"),
        ("MPR", "replica_load", "OR GR VSRC VSRC"),
        ("MFR", "replica_follower", "VDD OR FR VSS"),
        ("MSR", "replica_sink", "GR NTD VSS VSS"),
        ("MTR", "replica_target", "OR NTR VSS VSS"),
        ("MDT", "amp_tail", "TD IB VSS VSS"),
        ("MD1", "amp_input", "YD CMS TD VSS"),
        ("MD2", "amp_input", "NSH OR TD VSS"),
        ("MDL1", "amp_load", "YD YD VDD VDD"),
        ("MDL2", "amp_load", "NSH YD VDD VDD"),
        ("MET", "level_tail", "TE IB VSS VSS"),
        ("ME1", "amp_input", "YE CMS TE VSS"),
        ("ME2", "amp_input", "NHD VCM TE VSS"),
        ("MEL1", "amp_load", "YE YE VDD VDD"),
        ("MEL2", "amp_load", "NHD YE VDD VDD"),
        ("MHD", "header", "VSRC NHD VDD VDD"),
    ],
    "resistor": [
        ("RDA", "degeneration", "SA MID"),
        ("RDB", "degeneration", "MID SB"),
        ("RFA", "follower", "FA GA"),
        ("RFB", "follower", "FB GB"),
        ("RFR", "replica_follower", "FR GR"),
        ("RSA", "sense", "OUTN CMS"),
        ("RSB", "sense", "OUTP CMS"),
        ("RZE", "level_zero", "NHD NZE"),
    ],
    "capacitor": [
        ("CSA", "sense", "OUTN CMS"),
        ("CSB", "sense", "OUTP CMS"),
        ("CCD", "share_compensation", "NSH VDD"),
        ("CCE", "level_compensation", "NZE VDD"),
        ("CLM", "level_miller", "CMS NHD"),
    ],
}

POST = {
    "device": [
        ("M1A", "input", "XN INP SA VSS"),
        ("M1B", "input", "XP INN SB VSS"),
        ("MTA", "tail", "SA ND VSS VSS"),
        ("MTB", "tail", "SB ND VSS VSS"),
        ("MPA", "current_source", "XN NCM VDD VDD"),
        ("MPB", "current_source", "XP NCM VDD VDD"),
        ("MFA", "follower", "VDD XN OUTN OUTN"),
        ("MFB", "follower", "VDD XP OUTP OUTP"),
        ("MSA", "follower_sink", "OUTN ND VSS VSS"),
        ("MSB", "follower_sink", "OUTP ND VSS VSS"),
        ("MPR", "reference_pass", "VR NRF VDD VDD"),
        ("MPC", "reference_copy", "ND NRF VDD VDD"),
        ("MND", "tail_reference", "ND ND VSS VSS"),
        ("MEA", "reference_input", "EA VR TE VDD"),
        ("MEB", "reference_input", "NRF VREF TE VDD"),
        ("MLA", "reference_load", "EA EA VSS VSS"),
        ("MLB", "reference_load", "NRF EA VSS VSS"),
        ("MIB", "bias_reference", "IB IB VSS VSS"),
        ("MIT", "bias_copy", "PT IB VSS VSS"),
        ("MPD", "bias_diode", "PT PT VDD VDD"),
        ("MPE", "reference_tail", "TE PT VDD VDD"),
        ("MCT", "amp_tail", "TC IB VSS VSS"),
        ("MCA", "amp_input", "CD SX TC VSS"),
        ("MCB", "amp_input", "NCM VOCM TC VSS"),
        ("MCL", "amp_load", "CD CD VDD VDD"),
        ("MCM", "amp_load", "NCM CD VDD VDD"),
    ],
    "resistor": [
        ("RD", "degeneration", "SA SB", "degeneration_strips"),
        ("RLA", "load", "VDD XN"),
        ("RLB", "load", "VDD XP"),
        ("RRF", "reference", "VR VSS"),
        ("RSA", "sense", "XN SX"),
        ("RSB", "sense", "XP SX"),
        ("RSC", "sense", "OUTN SX"),
        ("RSD", "sense", "OUTP SX"),
    ],
    "capacitor": [
        ("CNA", "neutraliser", "XP INP"),
        ("CNB", "neutraliser", "XN INN"),
        ("CDG", "degeneration", "SA SB"),
        ("CCM", "cmfb_compensation", "NCM VDD"),
        ("CRF", "reference_compensation", "NRF VDD"),
    ],
}

CELLS = {"vga_stage1": ("stage1", STAGE1), "vga_post": ("post", POST)}


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


# drain and source diffusion of nf fingers, as the kit's generators draw them: 0.29 um
# beyond the gate, the drain on the odd strips and the source on the even ones
DIFFUSION = 0.29


def junctions(device):
    finger = device.w / device.nf
    drains, sources = (device.nf + 1) // 2, (device.nf + 2) // 2
    return {
        "ad": drains * finger * DIFFUSION,
        "as": sources * finger * DIFFUSION,
        "pd": 2 * drains * (finger + DIFFUSION),
        "ps": 2 * sources * (finger + DIFFUSION),
    }


def lines(cell, found):
    section, circuit = CELLS[cell]
    sizes_of = found[section]
    text = [f".subckt {cell} {PORTS[cell]}"]
    for name, role, nets in circuit["device"]:
        device = sizes_of.devices[role]
        areas = " ".join(f"{key}={number(value)}" for key, value in junctions(device).items())
        text.append(f"X{name} {nets} {device.model.spice} w={number(device.w)} l={number(device.l)} nf={device.nf} {areas}")
    for name, role, nets, *copies in circuit["resistor"]:
        resistor = sizes_of.resistors[role]
        # strips in parallel, counted by a scalar of the sizes file
        names = [f"{name}{index}" for index in range(1, sizes_of.scalars[copies[0]] + 1)] if copies else [name]
        for each in names:
            text.append(f"X{each} {nets} VSS {resistor.model.spice} l={number(resistor.l)}")
    for name, role, nets in circuit["capacitor"]:
        capacitor = sizes_of.capacitors[role]
        text.append(f"X{name} {nets} {capacitor.model.spice} w={number(capacitor.w)} l={number(capacitor.l)}")
    text.append(f".ends {cell}")
    return text


def text(cell, sizes_path):
    found = sizes.read(sizes_path, SCHEMA)
    head = [f"* {cell}, written by tanvo netlist from {Path(sizes_path).as_posix()}, which is the file to edit"]
    return "\n".join(head + lines(cell, found)) + "\n"


def write(cell, sizes_path, folder):
    path = Path(folder) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(cell, sizes_path))
    return path
