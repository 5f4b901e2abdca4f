"""Register tables of the documents against rx_regs: known answers, the real files and broken inputs."""

import pytest

from suweq import logic
from suweq.registers import (DOCUMENTS, RTL, RegisterError, compare, document_map, document_rows, main,
                             markdown_rows, read_text, rst_rows, rtl_map)

SMALL_RTL = """
module small (
  input  logic        clk,
  input  logic [7:0]  address,
  input  logic [3:0]  status
);
  localparam logic [7:0] SETUP = 8'h00, STATE = 8'h04;
  logic [3:0] gain;
  logic [11:0] length;
  logic       go;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain <= 4'd9;
      length <= 12'h3E8;
      go <= 1'b0;
    end else begin
      go <= write && address == SETUP && write_data[31];
      if (write) begin
        case (address)
          SETUP: {length, gain} <= write_data[15:0];
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (address)
      SETUP:   read_data = {16'd0, length, gain};
      STATE:   read_data = {28'd0, status};
      default: read_data = '0;
    endcase
  end
endmodule
"""

SMALL_TABLE = """| address | register | fields (reset value) |
|---|---|---|
| 0x00 | SETUP | [3:0] gain (9), [15:4] length, in cycles (1000), [31] go (reads 0) |
| 0x04 | STATE (read) | [3:0] state |
"""


def small_document(table=SMALL_TABLE):
    return document_map(markdown_rows(table))


# Known answers

def test_small_rtl_known_answer():
    registers = rtl_map(SMALL_RTL)
    print(f"registers: {registers}")
    assert registers["SETUP"]["address"] == 0 and registers["STATE"]["address"] == 4
    assert registers["SETUP"]["writable"] and not registers["STATE"]["writable"]
    fields = registers["SETUP"]["fields"]
    assert fields[(3, 0)] == {"signal": "gain", "reset": 9, "write_only": False}
    assert fields[(15, 4)] == {"signal": "length", "reset": 1000, "write_only": False}
    assert fields[(31, 31)]["write_only"]
    assert registers["STATE"]["fields"] == {(3, 0): {"signal": "status", "reset": None, "write_only": False}}


def test_small_table_matches():
    assert compare(rtl_map(SMALL_RTL), small_document()) == []


@pytest.mark.parametrize("old, new, expected", [
    ("(9)", "(10)", "SETUP [3:0] resets to 9"),
    ("(1000)", "(0x3E9)", "SETUP [15:4] resets to 1000"),
    ("[3:0] gain (9), [15:4] length", "[15:4] gain (9), [3:0] length", "resets to"),
    ("[15:4] length", "[15:5] length", "SETUP [15:4] is missing"),
    (", [31] go (reads 0)", "", "SETUP [31] is missing"),
    ("[31] go (reads 0)", "[31] go (0)", "SETUP [31] reads 0 in rx_regs"),
    ("| 0x04 |", "| 0x05 |", "STATE at 0x05"),
    ("STATE (read)", "STATE", "STATE is marked writable"),
    ("[3:0] state", "[3:0] state (0)", "read-only but the table gives a reset value"),
    ("| 0x04 | STATE (read) | [3:0] state |\n", "", "STATE is missing"),
])
def test_small_table_differences_are_found(old, new, expected):
    assert old in SMALL_TABLE
    problems = compare(rtl_map(SMALL_RTL), small_document(SMALL_TABLE.replace(old, new)))
    print(f"registers: {old!r} -> {new!r}: {problems}")
    assert any(expected in problem for problem in problems)


def test_an_extra_register_is_found():
    table = SMALL_TABLE + "| 0x08 | SPARE (read) | [0] spare |\n"
    assert compare(rtl_map(SMALL_RTL), small_document(table)) == ["SPARE is not a register of rx_regs"]


def test_rst_table_known_answer():
    page = ("Registers\n---------\n\nSome text.\n\n.. list-table::\n   :header-rows: 1\n\n"
            "   * - Address\n     - Register\n     - Fields (reset value)\n"
            "   * - 0x00\n     - SETUP\n     - [3:0] gain (9), [15:4] length,\n       in cycles (1000), [31] go (reads 0)\n"
            "   * - 0x04\n     - STATE (read)\n     - [3:0] state\n\nNext paragraph.\n")
    rows = rst_rows(page)
    assert rows == [["0x00", "SETUP", "[3:0] gain (9), [15:4] length, in cycles (1000), [31] go (reads 0)"],
                    ["0x04", "STATE (read)", "[3:0] state"]]
    assert compare(rtl_map(SMALL_RTL), document_map(rows)) == []


# Broken inputs fail

@pytest.mark.parametrize("old, new", [
    ("if (!rst_n) begin", "if (rst_n) begin"),
    ("localparam logic [7:0] SETUP = 8'h00, STATE = 8'h04;", ""),
    ("{16'd0, length, gain}", "{15'd0, length, gain}"),
    ("{28'd0, status}", "{28'd0, state}"),
    ("      length <= 12'h3E8;\n", ""),
    ("length <= 12'h3E8;", "length <= 12'hXYZ;"),
    ("STATE = 8'h04", "STATE = 8'h00"),
    ("always_comb begin", "always_comb"),
    ("write_data[31]", "write_data[3]"),
])
def test_garbled_rtl_fails(old, new):
    assert old in SMALL_RTL
    with pytest.raises(RegisterError) as error:
        rtl_map(SMALL_RTL.replace(old, new))
    print(f"registers: {old!r} -> {new!r}: {error.value}")


@pytest.mark.parametrize("table", [
    "",
    "| address | register | fields (reset value) |\n|---|---|---|\n",
    SMALL_TABLE.replace("[3:0] gain", "gain"),
    SMALL_TABLE.replace("| 0x04 |", "| 0x04, 0x05 |"),
    SMALL_TABLE.replace("| 0x04 | STATE (read) |", "| 0x04 | STATE (read) | spare |"),
    SMALL_TABLE + "| 0x00 | SETUP | [3:0] gain (9) |\n",
])
def test_garbled_table_fails(table):
    with pytest.raises(RegisterError):
        small_document(table)


def test_missing_files_fail(tmp_path):
    with pytest.raises(RegisterError):
        read_text(tmp_path / "rx_regs.sv")
    (tmp_path / "empty.rst").write_text("\n")
    with pytest.raises(RegisterError):
        document_rows(tmp_path / "empty.rst")
    (tmp_path / "page.rst").write_text("Registers\n---------\n\nNo table here.\n")
    with pytest.raises(RegisterError):
        document_rows(tmp_path / "page.rst")
    assert main(["--rtl", str(tmp_path / "rx_regs.sv")]) == 2


# The real files

def test_rtl_map_of_the_lane():
    registers = rtl_map(read_text(RTL))
    print(f"registers: {sorted(registers)}")
    assert len(registers) == 16
    assert registers["TRIM_TIMEOUT"]["fields"][(19, 0)]["reset"] == 10000
    assert registers["PRBS"]["fields"][(1, 1)]["write_only"]
    assert registers["CONTROL"]["fields"][(3, 3)]["write_only"]
    assert not registers["PRBS_ERRORS"]["writable"]


@pytest.mark.parametrize("name", sorted(DOCUMENTS))
def test_document_matches_rtl(name):
    problems = compare(rtl_map(read_text(RTL)), document_map(document_rows(DOCUMENTS[name])))
    for problem in problems:
        print(f"registers: {name}: {problem}")
    assert problems == []


def test_logic_bench_addresses_match_rtl():
    registers = rtl_map(read_text(RTL))
    assert logic.REGISTER == {name: register["address"] for name, register in registers.items()}
