#!/usr/bin/env python3
"""Types out study/spread.sp. The deck is generated: edit this script, not the deck."""
import sys

COLUMNS = 16
ROWS = 16
BIASES = ["1.08", "0.75", "0.5", "0.25"]

# name, stack subcircuit, width of the access device in um
VARIANTS = [
    ("bitcell", None, 0.3),
    ("access15", "study_stack_access", 0.15),
    ("access30", "study_stack_access", 0.3),
    ("access50", "study_stack_access", 0.5),
    ("data15", "study_stack_data", 0.15),
    ("data30", "study_stack_data", 0.3),
    ("data50", "study_stack_data", 0.5),
]

# precharge variants for rbl: the cell as drawn, two pmos in series at twice the width, a longer pmos
PRECHARGES = [
    ("pch", None),
    ("pchstack", "study_precharge_stack"),
    ("pchlong", "study_precharge_long"),
]

# diffusion as in cells/bitcell.sch: 0.34 um beyond the gate on each side
DEVICE = ("sg13_lv_nmos w={w} l=0.13u ng=1 m=1 ad={{{w}*0.34u}} as={{{w}*0.34u}} "
          "pd={{2*({w}+0.34u)}} ps={{2*({w}+0.34u)}}")


def stacks():
    access = DEVICE.format(w="wa")
    data = DEVICE.format(w="0.5u")
    return [
        "* read stacks with the access device at the bitline side (as in the bitcell) or at the vss side",
        ".subckt study_stack_access RBL RWL Q VSS wa=0.3u",
        f"XMRA RBL RWL RM VSS {access}",
        f"XMRD RM Q VSS VSS {data}",
        ".ends study_stack_access",
        "",
        ".subckt study_stack_data RBL RWL Q VSS wa=0.3u",
        f"XMRD RBL Q RM VSS {data}",
        f"XMRA RM RWL VSS VSS {access}",
        ".ends study_stack_data",
        "",
    ]


def precharges():
    pmos = ("sg13_lv_pmos w={w} l={l} ng=1 m=1 ad={{{w}*0.34u}} as={{{w}*0.34u}} "
            "pd={{2*({w}+0.34u)}} ps={{2*({w}+0.34u)}}")
    return [
        "* rbl precharge alone, gate at pchb = vdd as in test mode",
        ".subckt study_precharge_stack RBL PCHB VDD",
        "XMP1 RBL PCHB MID VDD " + pmos.format(w="1.2u", l="0.13u"),
        "XMP2 MID PCHB VDD VDD " + pmos.format(w="1.2u", l="0.13u"),
        ".ends study_precharge_stack",
        "",
        ".subckt study_precharge_long RBL PCHB VDD",
        "XMP RBL PCHB VDD VDD " + pmos.format(w="0.6u", l="0.2u"),
        ".ends study_precharge_long",
        "",
    ]


def columns():
    lines = ["* one column of cells in test mode: every rwl low, every q high",
             "* the real bitcell is held at q = vdd through its write port, which leaves its read stack as in test mode",
             ".subckt study_column_bitcell RBL VDD VSS"]
    for row in range(ROWS):
        lines.append(f"XB{row} VDD VSS VDD VSS RBL VDD VSS bitcell")
    lines += [".ends study_column_bitcell", ""]
    for kind in ("access", "data"):
        lines.append(f".subckt study_column_{kind} RBL VDD VSS wa=0.3u")
        for row in range(ROWS):
            lines.append(f"XS{row} RBL VSS VDD VSS study_stack_{kind} wa={{wa}}")
        lines += [f".ends study_column_{kind}", ""]
    return lines


def body():
    lines = ["vsupply vdd 0 {vdd}", "vbias bias 0 1.08", ""]

    lines.append("* every column of cells and every precharge on its own ammeter at the bias")
    for name, stack, width in VARIANTS:
        for column in range(COLUMNS):
            node = f"bl_{name}_{column}"
            lines.append(f"vm_{name}_{column} bias {node} 0")
            if stack is None:
                lines.append(f"xc_{name}_{column} {node} vdd 0 study_column_bitcell")
            else:
                kind = stack.split("_")[-1]
                lines.append(f"xc_{name}_{column} {node} vdd 0 study_column_{kind} wa={width}u")
        lines.append("")

    lines.append("* precharge off (pch low), write bitlines left at vdd")
    for name, cell in PRECHARGES:
        for column in range(COLUMNS):
            lines.append(f"vm_{name}_{column} bias bl_{name}_{column} 0")
            if cell is None:
                lines.append(f"xp_{column} 0 bl_{name}_{column} vdd vdd vdd 0 precharge")
            else:
                lines.append(f"xp_{name}_{column} bl_{name}_{column} vdd vdd {cell}")
        lines.append("")

    lines.append("* precharge current of each variant into rbl at vss, gate at vss")
    lines.append("vm_on_pch on_pch 0 0")
    lines.append("xon_pch vdd on_pch vdd vdd vdd 0 precharge")
    for name, cell in PRECHARGES[1:]:
        lines.append(f"vm_on_{name} on_{name} 0 0")
        lines.append(f"xon_{name} on_{name} 0 vdd {cell}")
    lines.append("")

    lines.append("* read current of one stack of each variant at rbl = rwl = q = vdd")
    for name, stack, width in VARIANTS[1:]:
        lines.append(f"vm_on_{name} vdd on_{name} 0")
        lines.append(f"xon_{name} on_{name} vdd vdd 0 {stack} wa={width}u")
    lines.append("")
    return lines


def control():
    lines = [".control", "set num_threads=1", "option numdgt=7", ""]
    lines.append("op")
    for name, _, _ in VARIANTS[1:]:
        lines.append(f"let current = i(vm_on_{name})*1e6")
        lines.append(f'echo "on_ua_{name} = $&current"')
    for name, _ in PRECHARGES:
        lines.append(f"let current = i(vm_on_{name})*1e6")
        lines.append(f'echo "on_ua_{name} = $&current"')
    lines.append("")
    for bias in BIASES:
        label = bias.replace(".", "")
        lines.append(f"alter vbias dc = {bias}")
        lines.append("op")
        lines.append("let level = v(bias)")
        lines.append(f'echo "bias_{label} = $&level"')
        for name, _, _ in VARIANTS:
            for column in range(COLUMNS):
                lines.append(f"let current = i(vm_{name}_{column})*1e9")
                lines.append(f'echo "{name}_{label}_{column} = $&current"')
        # the precharge pmos feeds the bitline, so its share is printed as current into it
        for name, _ in PRECHARGES:
            for column in range(COLUMNS):
                lines.append(f"let current = -i(vm_{name}_{column})*1e9")
                lines.append(f'echo "{name}_{label}_{column} = $&current"')
        lines.append("")
    lines += [".endc", ""]
    return lines


def deck():
    lines = ["column leakage spread in test mode, from operating points",
             "* generated by study/gen_spread.py, edit the script and not this deck",
             ""]
    lines += stacks() + precharges() + columns() + body() + control() + [".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "study/spread.sp"
    with open(path, "w") as output:
        output.write(deck())
