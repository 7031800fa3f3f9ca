#!/usr/bin/env python3
"""Read form1_tb.sp's log: gain, S11, Hn/Hp, NF with each device's share, and supply currents per state."""
import math
import re
import sys
from collections import defaultdict

BOLTZMANN = 1.380649e-23
T0 = 290.0
R_SOURCE = 50.0
NUMBER = r"[-+0-9.eE]+"


def sections(text):
    found = {}
    for match in re.finditer(r"FIG (\w+) state (\d+)\n(.*?)(?=FIG |\Z)", text, re.S):
        found[(match.group(1), int(match.group(2)))] = match.group(3)
    return found


def scalars(block):
    values = {}
    for line in block.splitlines():
        match = re.match(rf"^(\S+) = ({NUMBER})\s*$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def vectors(block):
    """Complex vectors of the AC `print` tables in a section, by name, one value a frequency."""
    found = {}
    names = []
    for line in block.splitlines():
        single = re.match(rf"^(\S+) = ({NUMBER}),\s*({NUMBER})\s*$", line.strip())
        if single:
            found[single.group(1)] = [complex(float(single.group(2)), float(single.group(3)))]
            continue
        words = line.replace(",", " ").split()
        if len(words) >= 3 and words[0] == "Index" and words[1] == "frequency":
            names = words[2:]
            for name in names:
                found[name] = []
        elif names and len(words) == 2 + 2 * len(names) and words[0].isdigit():
            for index, name in enumerate(names):
                found[name].append(complex(float(words[2 + 2 * index]), float(words[3 + 2 * index])))
    return found


def phasors(block, names):
    found = vectors(block)
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise SystemExit(f"no AC values for {missing}: the run failed")
    return [found[name] for name in names]


def device_key(name):
    body = name[len("onoise") + 1:]
    if body.endswith(("_thermal", "_1overf")) or body == "spectrum" or body == "total":
        return None
    if body.startswith("m."):
        path, _, rest = body[2:].partition(".msky130")
        return None if "." in rest else path
    if body.startswith("r."):
        return body[2:].rsplit(".", 1)[0]
    return body


def main(log_path, supply):
    text = open(log_path).read()
    if "FIG end state 53" not in text:
        raise SystemExit("the run did not reach the last state")
    found = sections(text)
    for state in (8, 23, 38, 53):
        op = scalars(found[("op", state)])
        gain = phasors(found[("gain", state)], ["v(rfout)"])[0][0]
        port = phasors(found[("ac", state)], ["v(port)"])[0]
        s11 = max(abs(2 * value - 1) for value in port)
        names = ["v(rfout)", "v(sum_p)", "v(sum_n)"]
        inject_p = [values[0] for values in phasors(found[("inject_p", state)], names)]
        inject_n = [values[0] for values in phasors(found[("inject_n", state)], names)]
        # rfout = Hp v(sum_p) + Hn v(sum_n), two injections give two equations
        determinant = inject_p[1] * inject_n[2] - inject_p[2] * inject_n[1]
        h_p = (inject_p[0] * inject_n[2] - inject_n[0] * inject_p[2]) / determinant
        h_n = (inject_p[1] * inject_n[0] - inject_n[1] * inject_p[0]) / determinant
        ratio_db = 20 * math.log10(abs(h_n / h_p))
        angle = math.degrees(math.atan2((h_n / -h_p).imag, (h_n / -h_p).real))

        noise = scalars(found[("noise", state)])
        total = noise["onoise_spectrum"]
        shares = defaultdict(float)
        for name, value in noise.items():
            if name.startswith("onoise"):
                key = device_key(name)
                if key:
                    shares[key] += value ** 2
        source_share = abs(gain) ** 2 * 4 * BOLTZMANN * T0 * R_SOURCE
        factor = 1 + total ** 2 / source_share
        summed = sum(shares.values())
        blocks = defaultdict(float)
        for key, value in shares.items():
            blocks[key.split(".")[0]] += value

        print(f"state {state}: S21 {20 * math.log10(2 * abs(gain)):.2f} dB at {math.degrees(math.atan2(gain.imag, gain.real)):.1f} deg, "
              f"S11 worst {20 * math.log10(s11):.1f} dB (2.2 to 2.4 GHz)")
        print(f"  Hp {abs(h_p):.3f} at {math.degrees(math.atan2(h_p.imag, h_p.real)):.1f} deg, |Hn/Hp| {ratio_db:+.2f} dB, "
              f"Hn against -Hp {angle:+.2f} deg")
        print(f"  NF {10 * math.log10(factor):.2f} dB (F {factor:.1f}); device shares sum to {summed / total ** 2:.3f} of the output noise")
        for key, value in sorted(shares.items(), key=lambda item: -item[1])[:5]:
            print(f"    {key:28s} {100 * value / summed:5.1f} %   F share {(factor - 1) * value / summed:5.2f}")
        print("  by block: " + ", ".join(f"{key} {(factor - 1) * value / summed:.2f}"
                                          for key, value in sorted(blocks.items(), key=lambda item: -item[1])[:8]))
        currents = {label: op[f"i({source_name})"] * 1e3 for label, source_name in
                    (("load_p", "vam_load_p"), ("load_n", "vam_load_n"), ("out4q", "vam_out"), ("dac_i", "vam_dac_i"),
                     ("dac_q", "vam_dac_q"), ("bias", "vam_bias"))}
        vga_i = op["@m.xvga_i.xm1.msky130_fd_pr__nfet_01v8[id]"] * 1e3
        vga_q = op["@m.xvga_q.xm1.msky130_fd_pr__nfet_01v8[id]"] * 1e3
        board = -op["i(vsupply)"] * 1e3
        print(f"  currents mA: vga_i {vga_i:.2f}, vga_q {vga_q:.2f}, " +
              ", ".join(f"{key} {value:.2f}" for key, value in currents.items()) +
              f", board total {board:.2f} ({board * supply:.1f} mW)")
        print(f"  sum_p {op['v(sum_p)']:.3f} V, sum_n {op['v(sum_n)']:.3f} V, pair {op['@m.xout.xm1.msky130_fd_pr__nfet_01v8[id]'] * 1e3:.2f} mA a side at "
              f"gm {op['@m.xout.xm1.msky130_fd_pr__nfet_01v8[gm]'] * 1e3:.1f} mS, tail {op['v(xout.tail)']:.3f} V, drn {op['v(xout.drn)']:.3f} V, "
              f"follower {op['@m.xout.xm4.msky130_fd_pr__nfet_01v8_lvt[id]'] * 1e3:.2f} mA")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: form1_report.py LOG SUPPLY_VOLTS")
    main(sys.argv[1], float(sys.argv[2]))
