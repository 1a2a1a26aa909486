"""The register map in doc/registers.md, the C header and the RTL's address decode agree."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def doc_rows():
    rows = []
    for line in (ROOT / "doc" / "registers.md").read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 7 and cells[0].startswith("0x"):
            rows.append(dict(zip(("address", "register", "field", "bits", "access", "reset", "meaning"), cells)))
    return rows


def header_defines():
    text = (ROOT / "sw" / "vistap.h").read_text()
    return {name: value.strip() for name, value in re.findall(r"#define (VISTAP_\w+)[ \t]+([^/\n]+)", text)}


def number(text):
    return int(text.rstrip("u"), 0)


def field_value(row, value):
    high, _, low = row["bits"].partition(":")
    low = int(low or high)
    return value << low


def test_addresses_agree():
    rows = doc_rows()
    documented = {}
    for row in rows:
        documented.setdefault(row["register"], number(row["address"]))
    defines = header_defines()
    rtl = dict(re.findall(r"localparam logic \[7:0\] (\w+)\s*= 8'h([0-9A-F]{2});",
                          (ROOT / "rtl" / "apb_regs.sv").read_text()))
    assert len(documented) == 18
    assert {name: int(value, 16) for name, value in rtl.items()} == documented
    for name, address in documented.items():
        assert number(defines[f"VISTAP_{name}"]) == address, name
    assert number(defines[defines["VISTAP_LAST_REGISTER"]]) == max(documented.values())


def test_bits_of_every_register_do_not_overlap():
    taken = {}
    for row in doc_rows():
        high, _, low = row["bits"].partition(":")
        bits = set(range(int(low or high), int(high) + 1))
        assert not bits & taken.get(row["register"], set()), row
        taken.setdefault(row["register"], set()).update(bits)
        assert row["access"] in {"RO", "RW", "W1P"}


def test_reset_values_that_the_logic_chooses():
    defines = header_defines()
    logic_top = (ROOT / "rtl" / "vistap_logic.sv").read_text()
    for register in ("CDR_GAIN", "ADAPT"):
        value = sum(field_value(row, int(row["reset"])) for row in doc_rows() if row["register"] == register)
        assert number(defines[f"VISTAP_{register}_RESET"]) == value, register
        rtl = re.search(rf"localparam logic \[31:0\] {register}_RESET\s*= 32'h([0-9A-F_]+);", logic_top)
        assert int(rtl.group(1).replace("_", ""), 16) == value, register


def test_rtl_reset_of_rw_words():
    regs = (ROOT / "rtl" / "apb_regs.sv").read_text()
    resets = {name: int(value) for name, value in re.findall(r"(\w+)\s*<= \d+'d(\d+);", regs)}
    rows = {(row["register"], row["field"]): row for row in doc_rows()}
    assert resets["k"] == int(rows[("K", "k")]["reset"])
    for register in ("TIMEOUT_CLOCK", "TIMEOUT_CAL", "TIMEOUT_LOCK", "TIMEOUT_ADAPT"):
        assert resets[register.lower()] == int(rows[(register, "cycles")]["reset"]), register
    assert resets["override_tcode"] == int(rows[("OVERRIDE_CODES", "tcode")]["reset"])


def test_header_fields_match_the_table():
    defines = header_defines()
    rows = {(row["register"], row["field"]): row for row in doc_rows()}
    for field in ("start", "lane_reset", "track_adapt", "correction", "clear_counters"):
        bit = int(rows[("CONTROL", field)]["bits"])
        assert defines[f"VISTAP_CONTROL_{field.upper()}"] == f"(1u << {bit})", field
    for field in ("ck312_present", "cal_done", "locked", "settled", "frozen", "saturated", "prbs_locked"):
        bit = int(rows[("STATUS", field)]["bits"])
        assert defines[f"VISTAP_STATUS_{field.upper()}"] == f"(1u << {bit})", field
    assert number(defines["VISTAP_ID_VALUE"]) == number(rows[("ID", "id")]["reset"])
