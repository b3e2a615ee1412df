"""A netlist that benches/check_extracted.py takes for the extracted core, for tests of run-folder readers."""

import check_extracted


def flat_core():
    lines = [".subckt hc_core bl0 blb0 wl0 precharge_b vdd vss"]
    for index in range(check_extracted.DEVICES):
        lines.append(f"X{index} vss xcell_0_0_q xcell_0_0_qb vss sg13_lv_nmos ad=76f pd=0.78u as=83f ps=0.88u")
    lines += ["Cw0 bl0 vss 1.5e-16", ".ends"]
    return "\n".join(lines) + "\n"


def array_core():
    """A flat core laid out as the drawn one: 16 x 16 cells of six devices, the precharge row, and wiring."""
    junctions = "ad=76f pd=0.78u as=83f ps=0.88u"
    ports = " ".join([f"bl{c}" for c in range(16)] + [f"blb{c}" for c in range(16)]
                     + [f"wl{r}" for r in range(16)] + ["precharge_b", "vdd", "vss"])
    lines = [f".subckt hc_core {ports}"]
    index = 0

    def device(d, g, s, b, kind, width):
        nonlocal index
        lines.append(f"X{index} {d} {g} {s} {b} sg13_lv_{kind} {junctions} w={width} l=0.13u")
        index += 1

    for row in range(16):
        for column in range(16):
            q, qb = f"xcell_{row}_{column}_q", f"xcell_{row}_{column}_qb"
            device(q, qb, "vss", "vss", "nmos", "0.4u")
            device(qb, q, "vss", "vss", "nmos", "0.4u")
            device(q, qb, "vdd", "vdd", "pmos", "0.3u")
            device(qb, q, "vdd", "vdd", "pmos", "0.3u")
            device(f"bl{column}", f"wl{row}", q, "vss", "nmos", "0.3u")
            device(f"blb{column}", f"wl{row}", qb, "vss", "nmos", "0.3u")
            lines.append(f"Cw{index} {q} {qb} 6e-17")
            lines.append(f"Cv{index} {q} vdd 2e-17")
            lines.append(f"Cb{index} bl{column} {q} 1e-17")
    for column in range(16):
        device(f"bl{column}", "precharge_b", "vdd", "vdd", "pmos", "0.6u")
        device(f"blb{column}", "precharge_b", "vdd", "vdd", "pmos", "0.6u")
        device(f"bl{column}", "precharge_b", f"blb{column}", "vdd", "pmos", "0.6u")
    lines.append(".ends hc_core")
    return "\n".join(lines) + "\n"
