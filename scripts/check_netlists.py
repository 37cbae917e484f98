"""Block netlists: one subcircuit a file with the agreed ports, and the top level elaborated in ngspice."""

import re
import sys
from pathlib import Path

from legpll import sim



def expand(ports):
    out = []
    for port in ports.split():
        match = re.fullmatch(r"(\w+)\[(\d+):0\]", port)
        out += [f"{match[1]}{bit}" for bit in range(int(match[2]), -1, -1)] if match else [port]
    return out


PORTS = {
    "bias": "pd icp_ref ivco_ref",
    "pfd": "ref fb hold up upb dn dnb",
    "cp_pump": "up upb dn dnb icp_ref trim[3:0] ctl out rep",
    "cp_amp": "inp inn out",
    "lpf": "vctrl c1",
    "vpreset": "pre psel[1:0] vctrl c1",
    "vco_vi": "vctrl ivco_ref hold vtail",
    "vco_cell": "inp inn outp outn vtail",
    "vco_bank": "node band[3:0]",
    "outbuf": "in out",
    "prescaler": "clk mc out",
    "pcounter": "clk s[1:0] mc fb",
    "cal_flop": "clk reset resetb qb q",
    "calcount": "clk en q[10:0]",
    "ld_delay": "in sel[1:0] out",
    "ld_flop": "d clk q",
    "cp": "up upb dn dnb icp_ref trim[3:0] out",
    "vco": "vctrl ivco_ref hold band[3:0] ck0 ck90 ck180 ck270 tap",
    "divider": "clk s[1:0] fb",
    "lockdet": "ref fb ldsel[1:0] early late",
    "pll": "pd ref s[1:0] band[3:0] trim[3:0] hold pre psel[1:0] calen calq[10:0] ldsel[1:0] "
           "ck0 ck90 ck180 ck270 fb early late",
}
LEVELS = ("cp", "vco", "divider", "lockdet", "pll")


def subcircuits(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    return re.findall(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", text)


def check_ports():
    problems = []
    for block, ports in PORTS.items():
        path = sim.ROOT / "spice" / f"{block}.sp"
        print(f"checking {path.name}")
        if not path.is_file():
            problems.append(f"{path.name} is missing")
            continue
        found = subcircuits(path)
        if len(found) != 1 or found[0][0].lower() != block:
            problems.append(f"{path.name} must hold exactly one .subckt {block}")
            continue
        declared = [word for word in found[0][1].split() if "=" not in word]
        if declared != ["vdd", "vss"] + expand(ports):
            problems.append(f"{block} ports are {' '.join(declared)}, not vdd vss {' '.join(expand(ports))}")
        if block in LEVELS and re.search(r"(?im)^\s*N\w+\s", path.read_text()):
            problems.append(f"level {block} holds transistors; it must instantiate leaf cells only")
        if re.search(r"(?im)^\s*x\S*\s.*\bm\s*=", path.read_text()):
            problems.append(f"{block} puts m= on a subcircuit instance")
    return problems


def elaborate():
    folder = sim.ROOT / "build/netlists"
    corner = sim.local_corner("tt", folder)
    leaves = [block for block in PORTS if block not in LEVELS]
    (folder / "cells.spice").write_text("".join((sim.ROOT / "spice" / f"{block}.sp").read_text() + "\n"
                                                for block in leaves))
    ports = " ".join(expand(PORTS["pll"]))
    deck = "\n".join([
        "legpll top level elaboration", ".include header.spice", ".include cells.spice",
        *(f".include spice/{level}.sp" for level in LEVELS),
        "vdd vdd 0 {vdd}", f"xpll vdd 0 {ports} pll",
        *(f"r{index} {port} 0 1g" for index, port in enumerate(ports.split())),
        ".tran 0.1p 0.2p uic", ".control", "run", ".endc", ".end", ""])
    log = sim.run(corner, deck, "elaborate")
    devices = re.search(r"(?i)circuit:", log)
    print(f"pll elaborated at tt in {folder}")
    return [] if devices else ["ngspice did not read the top level"]


def main():
    problems = check_ports()
    if not problems:
        try:
            problems = elaborate()
        except sim.SimError as error:
            problems = [str(error)]
    for problem in problems:
        print(f"netlist problem: {problem}")
    print(f"{len(PORTS)} netlists checked, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
