"""Register map of rx_regs against the register tables of the documents"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "rx_regs.sv"
DOCUMENTS = {"datasheet": ROOT / "doc" / "datasheet.rst", "README": ROOT / "README.md"}
WIDTH = 32


class RegisterError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise RegisterError(f"no file {path}")
    text = path.read_text()
    if not text.strip():
        raise RegisterError(f"{path} is empty")
    return text


def number(text):
    """Value of a Verilog or document number: 8'h0E, 20'd10000, 1'b0, '0, 0x0E or 16."""
    text = text.strip().replace("_", "")
    match = re.fullmatch(r"(?:\d+)?'([dhb])([0-9a-fA-F]+)", text)
    if match:
        return int(match.group(2), {"d": 10, "h": 16, "b": 2}[match.group(1)])
    if re.fullmatch(r"'[01]", text):
        return int(text[1])
    if re.fullmatch(r"0x[0-9a-fA-F]+", text):
        return int(text, 16)
    if re.fullmatch(r"\d+", text):
        return int(text)
    raise RegisterError(f"not a number: {text!r}")


def block(text, opening, closing, what):
    """Text from the first match of `opening` to the next match of `closing`."""
    start = re.search(opening, text)
    if not start:
        raise RegisterError(f"rx_regs: no {what}")
    end = re.compile(closing).search(text, start.end())
    if not end:
        raise RegisterError(f"rx_regs: {what} has no end")
    return text[start.end():end.start()]


def rtl_map(text):
    """Registers of rx_regs.sv as {name: {"address", "writable", "fields"}}.

    fields maps (high, low) to {"signal", "reset", "write_only"}: every signal that a read shows,
    with its reset value where the register can be written, and every bit that a write pulses and
    a read shows as 0.
    """
    widths = {}
    for match in re.finditer(r"^\s*(?:input|output)?\s*logic\s*(?:\[(\d+):(\d+)\])?\s+(\w+)\s*(?:[,;]|$)", text, re.M):
        high, low = match.group(1), match.group(2)
        widths[match.group(3)] = int(high) - int(low) + 1 if high else 1

    # Addresses
    names = block(text, r"localparam\s+logic\s*\[7:0\]", r";", "address list")
    addresses = {name: number(value) for name, value in re.findall(r"(\w+)\s*=\s*(8'h[0-9a-fA-F]+)", names)}
    if not addresses:
        raise RegisterError("rx_regs: no register addresses")
    if len(set(addresses.values())) != len(addresses):
        raise RegisterError("rx_regs: two registers share an address")

    # Reset values of the settings
    resets = {}
    reset_branch = block(text, r"if \(!rst_n\) begin", r"end else begin", "reset branch")
    for signal, value in re.findall(r"(\w+)\s*<=\s*([^;]+);", reset_branch):
        resets[signal] = number(value)
    if not resets:
        raise RegisterError("rx_regs: the reset branch sets nothing")

    # Registers that a write reaches
    writes = block(text, r"if \(write\) begin\s*case \(address\)", r"endcase", "write case")
    written = set(re.findall(r"^\s*(\w+)\s*:", writes, re.M))
    pulses = re.findall(r"write && address == (\w+) && write_data\[(\d+)\]", text)
    written |= {name for name, _ in pulses}
    unknown = written - set(addresses) - {"default"}
    if unknown:
        raise RegisterError(f"rx_regs: writes to unknown registers {sorted(unknown)}")

    # Read fields, from the most significant bit
    reads = block(text, r"always_comb begin\s*case \(address\)", r"endcase", "read case")
    registers = {}
    for name, value in re.findall(r"^\s*(\w+)\s*:\s*read_data\s*=\s*([^;]+);", reads, re.M):
        if name == "default":
            continue
        if name not in addresses:
            raise RegisterError(f"rx_regs: a read of unknown register {name}")
        value = value.strip()
        items = [item.strip() for item in value[1:-1].split(",")] if value.startswith("{") else [value]
        fields = {}
        bit = WIDTH
        for item in items:
            constant = re.fullmatch(r"(\d+)'[dbh][0-9a-fA-F]+", item)
            part = re.fullmatch(r"(\w+)(?:\[(\d+):(\d+)\])?", item)
            if constant:
                bit -= int(constant.group(1))
                continue
            if not part or part.group(1) not in widths:
                raise RegisterError(f"rx_regs: {name} reads {item!r}, of no known width")
            size = int(part.group(2)) - int(part.group(3)) + 1 if part.group(2) else widths[part.group(1)]
            fields[(bit - 1, bit - size)] = {"signal": part.group(1), "reset": None, "write_only": False}
            bit -= size
        if bit != 0:
            raise RegisterError(f"rx_regs: {name} reads {WIDTH - bit} bits, not {WIDTH}")
        registers[name] = {"address": addresses[name], "writable": name in written, "fields": fields}

    missing = set(addresses) - set(registers)
    if missing:
        raise RegisterError(f"rx_regs: no read of {sorted(missing)}")

    # Reset values and write pulses
    for name, register in registers.items():
        if not register["writable"]:
            continue
        for field in register["fields"].values():
            if field["signal"] not in resets:
                raise RegisterError(f"rx_regs: {name} shows {field['signal']}, which has no reset value")
            field["reset"] = resets[field["signal"]]
    for name, bit in pulses:
        bits = (int(bit), int(bit))
        if any(low <= int(bit) <= high for high, low in registers[name]["fields"]):
            raise RegisterError(f"rx_regs: {name} [{bit}] is both read and pulsed")
        registers[name]["fields"][bits] = {"signal": None, "reset": 0, "write_only": True}
    return registers


def rst_rows(text):
    """Rows of the list-table under the heading "Registers" of a reStructuredText page."""
    heading = re.search(r"^Registers\n-+\n", text, re.M)
    if not heading:
        raise RegisterError("no section 'Registers'")
    table = re.compile(r"^\.\. list-table::", re.M).search(text, heading.end())
    if not table:
        raise RegisterError("no table under 'Registers'")
    rows = []
    for line in text[table.end():].splitlines()[1:]:
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):].strip()])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[len("     - "):].strip())
        elif line.startswith("       ") and rows:
            rows[-1][-1] += " " + line.strip()
        elif line.strip() and not line.startswith("   :") and not line.startswith("      "):
            break
    if not rows:
        raise RegisterError("an empty register table")
    return rows[1:]


def markdown_rows(text):
    """Rows of the Markdown table whose header reads address, register, fields (reset value)."""
    lines = text.splitlines()
    header = next((i for i, line in enumerate(lines)
                   if re.fullmatch(r"\|\s*address\s*\|\s*register\s*\|\s*fields \(reset value\)\s*\|", line.strip())),
                  None)
    if header is None:
        raise RegisterError("no register table")
    rows = []
    for line in lines[header + 2:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    if not rows:
        raise RegisterError("an empty register table")
    return rows


def document_map(rows):
    """Registers of a document's table, in the form of rtl_map."""
    registers = {}
    for row in rows:
        if len(row) != 3:
            raise RegisterError(f"a register row of {len(row)} cells: {row}")
        address, name, fields_text = row
        match = re.fullmatch(r"(\w+)( \(read\))?", name)
        if not match:
            raise RegisterError(f"register name {name!r}")
        name = match.group(1)
        if name in registers:
            raise RegisterError(f"register {name} appears twice")
        fields = {}
        for field in re.split(r",\s+(?=\[)", fields_text):
            parts = re.fullmatch(r"\[(\d+)(?::(\d+))?\]\s+(.+)", field.strip())
            if not parts:
                raise RegisterError(f"{name}: field {field!r} has no bits")
            high = int(parts.group(1))
            low = int(parts.group(2)) if parts.group(2) else high
            reset, write_only = None, False
            value = re.search(r"\(([^()]*)\)$", parts.group(3).strip())
            if value:
                first = value.group(1).split(",")[0].strip()
                if first == "reads 0":
                    reset, write_only = 0, True
                elif re.fullmatch(r"0x[0-9a-fA-F]+|\d+", first):
                    reset = number(first)
            fields[(high, low)] = {"text": parts.group(3), "reset": reset, "write_only": write_only}
        registers[name] = {"address": number(address), "writable": match.group(2) is None, "fields": fields}
    return registers


def compare(rtl, document):
    """Differences between the RTL's register map and a document's, as sentences."""
    problems = []
    for name in sorted(set(rtl) | set(document)):
        if name not in document:
            problems.append(f"{name} is missing")
            continue
        if name not in rtl:
            problems.append(f"{name} is not a register of rx_regs")
            continue
        ours, theirs = rtl[name], document[name]
        if ours["address"] != theirs["address"]:
            problems.append(f"{name} at {theirs['address']:#04x}, rx_regs has {ours['address']:#04x}")
        if ours["writable"] != theirs["writable"]:
            problems.append(f"{name} {'is' if theirs['writable'] else 'is not'} marked writable, "
                            f"rx_regs {'writes' if ours['writable'] else 'only reads'} it")
        for bits in sorted(set(ours["fields"]) | set(theirs["fields"]), reverse=True):
            label = f"{name} [{bits[0]}:{bits[1]}]" if bits[0] != bits[1] else f"{name} [{bits[0]}]"
            if bits not in theirs["fields"]:
                problems.append(f"{label} is missing")
                continue
            if bits not in ours["fields"]:
                problems.append(f"{label} is not a field of rx_regs")
                continue
            field, given = ours["fields"][bits], theirs["fields"][bits]
            if field["write_only"] != given["write_only"]:
                problems.append(f"{label} {'reads 0' if field['write_only'] else 'is read back'} in rx_regs")
            elif ours["writable"] and given["reset"] != field["reset"]:
                problems.append(f"{label} resets to {field['reset']} in rx_regs, the table gives {given['reset']}")
            elif not ours["writable"] and given["reset"] is not None:
                problems.append(f"{label} is read-only but the table gives a reset value {given['reset']}")
    return problems


def document_rows(path):
    text = read_text(path)
    return rst_rows(text) if Path(path).suffix == ".rst" else markdown_rows(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suweq.registers")
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("documents", nargs="*", default=[str(path) for path in DOCUMENTS.values()])
    args = parser.parse_args(argv)
    try:
        rtl = rtl_map(read_text(args.rtl))
        print(f"registers: {len(rtl)} registers in {args.rtl}", flush=True)
        failed = 0
        for path in args.documents:
            problems = compare(rtl, document_map(document_rows(path)))
            for problem in problems:
                print(f"registers: {path}: {problem}")
            print(f"registers: {path}: {'matches' if not problems else f'{len(problems)} differences from'} "
                  f"the RTL", flush=True)
            failed += bool(problems)
    except RegisterError as error:
        print(f"registers: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
