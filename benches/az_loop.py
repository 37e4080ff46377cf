#!/usr/bin/env python3
"""Tian loop-gain run of benches/az_loop.sp on a probed copy of the comparator."""
import os
import re
import subprocess
import sys

PROBES = {"A": "vprobe_az", "G2": "vprobe_cs"}


# Both loops close inside the cell and ngspice's .probe reaches top-level instances only,
# so this script copies the cell under a new name and opens the gates on A and G2 through
# 0 V sources.
# Gates are found by node, because the extracted netlist renumbers devices and splits
# the preamp's XM2 into fingers.
def probed_comparator(netlist):
    match = re.search(r"^\.subckt\s+daerc_comparator\b.*?^\.ends\b[^\n]*", netlist,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        sys.exit("az_loop: daerc_comparator not found in the netlist")
    lines = match.group(0).splitlines()
    lines[0] = re.sub(r"daerc_comparator", "daerc_comparator_probed", lines[0], count=1, flags=re.I)
    found = set()
    out = []
    for line in lines[:-1]:
        tokens = line.split()
        is_fet = len(tokens) > 5 and tokens[0][:1].upper() == "X" and "fet" in tokens[5].lower()
        gate = tokens[2].upper() if is_fet else ""
        if gate in PROBES:
            tokens[2] = f"{gate}_PROBE"
            found.add(gate)
            line = " ".join(tokens)
        out.append(line)
    if found != set(PROBES):
        sys.exit(f"az_loop: no transistor gate on {set(PROBES) - found}")
    for node, source in PROBES.items():
        out.append(f"{source} {node} {node}_PROBE dc 0 ac 0")
    out.append(lines[-1])
    return "\n".join(out) + "\n"


def main():
    root = os.getcwd()
    work = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    netlist = open(netlist_path).read()
    deck = open(os.path.join(root, "benches", "az_loop.sp")).read().splitlines()
    vdd = os.environ["SIGNOFF_VDD"]

    body = "\n".join(deck[1:]).replace("{vdd}", vdd).replace("{vdd/2 + 0.1}", f"{float(vdd)/2 + 0.1}")
    body = body.replace(".end\n", "").rstrip()
    if body.endswith(".end"):
        body = body[:-4]
    text = (deck[0] + "\n"
            + f".include {header}\n.include {netlist_path}\n"
            + probed_comparator(netlist) + body + "\n.end\n")
    run_deck = os.path.join(work, "az_loop_run.sp")
    open(run_deck, "w").write(text)
    result = subprocess.run(["ngspice", "-b", run_deck], cwd=work, capture_output=True, text=True)
    open(os.path.join(work, "az_loop_run.log"), "w").write(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        m = re.match(r"^(az_dc_gain_db|az_fu_mhz|cs_pm|pm)\s*=\s*(\S+)", line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    if result.returncode != 0 or "pm" not in figures or "cs_pm" not in figures:
        sys.exit("az_loop: the loop gain was not measured, see az_loop_run.log")
    print(f"az_pm_deg = {figures['pm']:.2f}")
    print(f"cs_pm_deg = {figures['cs_pm']:.2f}")
    print(f"az_dc_gain_db = {figures['az_dc_gain_db']:.2f}")
    print(f"az_fu_mhz = {figures['az_fu_mhz'] / 1e6:.2f}")
    print(f"pm_deg = {min(figures['pm'], figures['cs_pm']):.2f}")


if __name__ == "__main__":
    main()
