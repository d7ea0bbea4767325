#!/usr/bin/env python3
"""Register map table for rtl/README.md, written from the SystemRDL source."""

import sys

from systemrdl import RDLCompiler, RDLCompileError
from systemrdl.node import AddrmapNode, FieldNode, RegNode, RegfileNode

BEGIN = "<!-- register map begin -->"
END = "<!-- register map end -->"


def access(field: FieldNode) -> str:
    if field.get_property("singlepulse"):
        return "W1P"
    if field.is_sw_writable and field.is_sw_readable:
        return "RW"
    return "RO" if field.is_sw_readable else "WO"


def bits(field: FieldNode) -> str:
    if field.msb == field.lsb:
        return str(field.lsb)
    return f"{field.msb}:{field.lsb}"


def reset(field: FieldNode) -> str:
    value = field.get_property("reset")
    if value is None:
        return "-"
    return str(value) if value < 0x1000 else hex(value)


def text(node) -> str:
    desc = node.get_property("desc") or ""
    return " ".join(desc.split()).replace("|", "/")


def rows(reg: RegNode, offset: int) -> list:
    lines = []
    name = reg.inst_name
    if reg.is_array:
        name += "".join(f"[{index}]" for index in reg.current_idx)
    title = text(reg) or reg.get_property("name")
    for number, field in enumerate(reg.fields()):
        head = f"0x{offset:03x} | {name}" if number == 0 else " | "
        lines.append(f"| {head} | {field.inst_name} | {bits(field)} | {access(field)} | "
                     f"{reset(field)} | {text(field) or (title if number == 0 else '')} |")
    return lines


def table(top: AddrmapNode) -> str:
    header = ["| Address | Register | Field | Bits | Access | Reset | Meaning |",
              "|---|---|---|---|---|---|---|"]
    common = list(header)
    lane = list(header)
    lane_note = ""
    for child in top.children(unroll=True):
        if isinstance(child, RegNode):
            common += rows(child, child.absolute_address - top.absolute_address)
        elif isinstance(child, RegfileNode) and not any(child.current_idx or []):
            stride = child.array_stride
            base = child.raw_address_offset
            count = child.array_dimensions[0]
            lane_note = (f"Lane n (0 to {count - 1}) has its registers at 0x{base:03x} + 0x{stride:02x} * n. "
                         f"The addresses below are those of lane 0.")
            for reg in child.registers():
                lane += rows(reg, base + reg.raw_address_offset)
    parts = ["### Common registers", "", *common, "", "### Lane registers", "", lane_note, "", *lane]
    return "\n".join(parts)


def main() -> int:
    if len(sys.argv) < 3 or not all("=" in word for word in sys.argv[3:]):
        print("usage: regs_markdown.py RDL README [MACRO=VALUE ...]", file=sys.stderr)
        return 2
    source, readme = sys.argv[1], sys.argv[2]
    defines = dict(word.split("=", 1) for word in sys.argv[3:])
    compiler = RDLCompiler()
    try:
        compiler.compile_file(source, defines=defines)
        top = compiler.elaborate().top
    except RDLCompileError:
        return 1

    with open(readme, encoding="utf-8") as handle:
        document = handle.read()
    if BEGIN not in document or END not in document:
        print(f"regs_markdown: {readme} has no register map markers", file=sys.stderr)
        return 1
    before, rest = document.split(BEGIN, 1)
    _, after = rest.split(END, 1)
    with open(readme, "w", encoding="utf-8") as handle:
        handle.write(before + BEGIN + "\n" + table(top) + "\n" + END + after)
    print(f"regs_markdown: wrote the register map into {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
