"""A netlist that benches/check_extracted.py takes for the extracted core, for tests of run-folder readers."""

import check_extracted


def flat_core():
    lines = [".subckt hc_core bl0 blb0 wl0 precharge_b vdd vss"]
    for index in range(check_extracted.DEVICES):
        lines.append(f"X{index} vss xcell_0_0_q xcell_0_0_qb vss sg13_lv_nmos ad=76f pd=0.78u as=83f ps=0.88u")
    lines += ["Cw0 bl0 vss 1.5e-16", ".ends"]
    return "\n".join(lines) + "\n"
