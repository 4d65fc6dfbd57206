#!/usr/bin/env python3
"""On-resistance of the CMFB refresh and share switches in place, from their channel conductance.

The switches are found by gate phase and channel nets, not by name, because an
extracted netlist renumbers its devices.  Parallel fingers of one switch add up.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loops  # noqa: E402

# switch: (gate nets, channel nets)
REFRESH = {
    "refresh_vcm_p": (("p1", "p1b"), ("cra1", "vcm")),
    "refresh_vcm_n": (("p1", "p1b"), ("cra2", "vcm")),
    "refresh_ref_p": (("p1", "p1b"), ("crb1", "cmref")),
    "refresh_ref_n": (("p1", "p1b"), ("crb2", "cmref")),
}
SHARE = {
    "share_out_p": (("p2", "p2b"), ("cra1", "outp")),
    "share_out_n": (("p2", "p2b"), ("cra2", "outn")),
    "share_cmc_p": (("p2", "p2b"), ("crb1", "cmc")),
    "share_cmc_n": (("p2", "p2b"), ("crb2", "cmc")),
}

FIXTURE = """\
vavdd avdd 0 {vdd}
iref avdd iref 20u
rref avdd iref 10meg
vvcm vcmsource 0 0.6
rvcm vcmsource vcm 1k

* refresh phase first, share phase by alter of vshare
vdvdd dvdd 0 {dvdd}
vshare share 0 0
bp1 p1 0 v = (1 - v(share))*v(dvdd)
bp1b p1b 0 v = v(share)*v(dvdd)
bp2 p2 0 v = v(share)*v(dvdd)
bp2b p2b 0 v = (1 - v(share))*v(dvdd)

xbias iref vcmi vbp vbn vcp vcn avdd 0 bias
xota xp xn outp outn p1 p1b p2 p2b vcm cmc vbp vbn vcp vcn avdd 0 ota
lxp vcmi xp 1e12
lxn vcmi xn 1e12
bservo servo 0 v = v(vbn) + 0.4*tanh(300*(0.5*(v(outp)+v(outn)) - v(vcm)))
lservo servo cmc 1e12
xclp outp 0 cap_cmim w=25.8u l=25.8u
xcln outn 0 cap_cmim w=25.8u l=25.8u
"""


def switch_devices(lines, gates, channel):
    """Instance names and models of the devices that gates switch between the channel nets."""
    found = []
    for line in lines[1:-1]:
        words = line.split()
        if len(words) < 6 or words[5] not in loops.MOS_MODELS:
            continue
        drain, gate, source = words[1:4]
        if gate in gates and {drain, source} == set(channel):
            found.append((words[0].lower(), words[5]))
    if not found:
        raise loops.BenchError(f"no switch on {'/'.join(gates)} between {channel[0]} and {channel[1]}")
    return found


def resistance_lines(lines, switches, figure):
    out = []
    for name, (gates, channel) in switches.items():
        conductances = [f"@n.xota.{instance}.n{model}[gds]"
                        for instance, model in switch_devices(lines, gates, channel)]
        out.append(f"let {name} = 1/({' + '.join(conductances)})")
    worst = list(switches)[0]
    for name in list(switches)[1:]:
        worst = f"max({worst}, {name})"
    out.append(f"let {figure} = {worst}")
    out.append(f'echo "{figure} = $&{figure}"')
    return out


def main():
    folder, header, netlist_path = loops.bench_environment("cmfb_switches")
    try:
        with open(netlist_path) as handle:
            amplifier = loops.subckt_lines(handle.read(), "ota")
        control = [".control", "op"] + resistance_lines(amplifier, REFRESH, "ron_refresh_ohm")
        control += ["alter vshare dc=1", "op"] + resistance_lines(amplifier, SHARE, "ron_share_ohm")
        control += [".endc", ".end"]
        deck = "\n".join(["cmfb switch on-resistance in place", f".include {header}",
                          f".include {netlist_path}", FIXTURE] + control)
        output = loops.run_ngspice(folder, "cmfb_switches", deck)
    except (loops.BenchError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"cmfb_switches: {error}")

    for figure in ("ron_refresh_ohm", "ron_share_ohm"):
        found = re.findall(rf"^{figure} = (\S+)$", output, re.M)
        if len(found) != 1:
            sys.exit(f"cmfb_switches: no {figure} in the ngspice output")
        print(f"{figure} = {float(found[0]):.6g}")


if __name__ == "__main__":
    main()
