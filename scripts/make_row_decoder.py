#!/usr/bin/env python3
"""Write cells/row_decoder.sp: the regular decoder rows around the level shifters."""

import os

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

# Gate widths in um, all at l = 0.13 um
SIZES = {
    "pab_n": 0.3,
    "pab_p": 0.6,
    "pbr_n": 1.6,
    "pbr_p": 1.0,
    "rwl_n": 0.4,
    "rwl_p": 2.4,
    "rrn_n": 0.4,
    "rrn_p": 1.2,
    "rrd_n": 0.5,
    "rrd_p": 1.2,
    "sel_n": 1.2,
    "sel_p": 1.2,
    "inv_n": 1.0,
    "inv_p": 1.2,
}


def u(width):
    return f"{width:g}u"


def main():
    sizes = SIZES
    lines = []
    add = lines.append
    add("* Row decoder")
    add("")
    add("* Decoder gates, sized at each instance")
    add(".subckt row_decoder_inv A Y VDD VSS wn=0.3u wp=0.6u")
    add("XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u")
    add("XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u")
    add(".ends")
    add("")
    add(".subckt row_decoder_nand2 A B Y VDD VSS wn=0.6u wp=0.6u")
    add("XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u")
    add("XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u")
    add("XMNA Y A MID VSS sg13_lv_nmos w={wn} l=0.13u")
    add("XMNB MID B VSS VSS sg13_lv_nmos w={wn} l=0.13u")
    add(".ends")
    add("")
    add(".subckt row_decoder_nand3 A B C Y VDD VSS wn=0.9u wp=0.6u")
    add("XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u")
    add("XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u")
    add("XMPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u")
    add("XMNA Y A MID1 VSS sg13_lv_nmos w={wn} l=0.13u")
    add("XMNB MID1 B MID2 VSS sg13_lv_nmos w={wn} l=0.13u")
    add("XMNC MID2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u")
    add(".ends")
    add("")
    add(".subckt row_decoder_nor2 A B Y VDD VSS wn=0.3u wp=1.2u")
    add("XMPA Y A MID VDD sg13_lv_pmos w={wp} l=0.13u")
    add("XMPB MID B VDD VDD sg13_lv_pmos w={wp} l=0.13u")
    add("XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u")
    add("XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u")
    add(".ends")
    add("")
    ports = " ".join([f"PA{i}" for i in range(4)] + [f"PB{i}" for i in range(4)] + ["RD_PH", "WR_PH", "RRD"]
                     + [f"RWL{i}" for i in range(16)] + ["RRWL"] + [f"WWL{i}" for i in range(16)]
                     + ["WWL_DONE", "VA", "VMAX", "VSS"])
    add(".subckt row_decoder " + ports)
    add("")
    add("* Invert the column address")
    add("* A small inverter serves four rows because PA is static while a phase is high")
    for i in range(4):
        add(f"XPAB{i} PA{i} PA_B{i} VA VSS row_decoder_inv wn={u(sizes['pab_n'])} wp={u(sizes['pab_p'])}")
    add("")
    add("* Gate the row groups with RD_PH")
    add("* Sized to switch four wordline drivers within about 60 ps at ss_cold")
    for j in range(4):
        add(f"XPBR{j} RD_PH PB{j} PBR_B{j} VA VSS row_decoder_nand2 wn={u(sizes['pbr_n'])} wp={u(sizes['pbr_p'])}")
    add("")
    add("* Drive the read wordlines")
    add("* The pmos stack charges 16 read gates and the row's wire, and the nmos only holds the line low")
    for i in range(16):
        add(f"XRWL{i} PBR_B{i//4} PA_B{i%4} RWL{i} VA VSS row_decoder_nor2 wn={u(sizes['rwl_n'])} wp={u(sizes['rwl_p'])}")
    add("")
    add("* Drive the replica wordline")
    add("* Two stages like a read row, sized so RRWL rises with the selected RWL under its own load")
    add(f"XRRWLN RD_PH RRD RRWL_B VA VSS row_decoder_nor2 wn={u(sizes['rrn_n'])} wp={u(sizes['rrn_p'])}")
    add("* RRWL also carries the delay line input, about 1u by 0.5u")
    add(f"XRRWLD RRWL_B RRWL VA VSS row_decoder_inv wn={u(sizes['rrd_n'])} wp={u(sizes['rrd_p'])}")
    add("")
    add("* Select the write row")
    add("* WR_PH is at the top of the nmos stack, and its pmos decides how soon a wordline starts to fall.")
    add("* The inverter drives the set pull-down of the shifter.")
    for i in range(16):
        add(f"XWSEL{i} WR_PH PA{i%4} PB{i//4} WSEL_B{i} VA VSS row_decoder_nand3 wn={u(sizes['sel_n'])} wp={u(sizes['sel_p'])}")
        add(f"XWINV{i} WSEL_B{i} WSEL{i} VA VSS row_decoder_inv wn={u(sizes['inv_n'])} wp={u(sizes['inv_p'])}")
    add("")
    add("* Shift the write wordlines to Vmax")
    for i in range(16):
        add(f"XLS{i} WSEL{i} WSEL_B{i} WWL{i} VA VMAX VSS level_shifter")
    add("")
    add("* Copy one write row for WWL_DONE")
    add("* Its address inputs are tied high. It switches through the same gates as a real row and falls together with the selected wordline.")
    add(f"XDSEL WR_PH VA VA DSEL_B VA VSS row_decoder_nand3 wn={u(sizes['sel_n'])} wp={u(sizes['sel_p'])}")
    add(f"XDINV DSEL_B DSEL VA VSS row_decoder_inv wn={u(sizes['inv_n'])} wp={u(sizes['inv_p'])}")
    add("XLSD DSEL DSEL_B WWL_DONE VA VMAX VSS level_shifter")
    add("")
    add("* Load the dummy wordline")
    add("* 32 write access gates as in a data row, with drain and source grounded to draw no current.")
    add("* The wire of the dummy line, as long as a real row, is added at the top level.")
    for k in range(32):
        add(f"XMDUMMY{k} VSS WWL_DONE VSS VSS sg13_lv_nmos w=0.2u l=0.13u")
    add(".ends")
    lines.insert(1, "* Generated by scripts/make_row_decoder.py; edit the script, not this file.")
    path = os.path.join(ROOT, "cells", "row_decoder.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
