"""What each cell does: the one table the Verilog, the Liberty and the functional benches read."""
import itertools
import re

from grpadff.schematic import all_text, subckt_pins

# family prefix -> {output: boolean expression (Liberty syntax: ! & | ^)}
FUNCTIONS = {
    "grpadff_inv_": {"Y": "!A"},
    "grpadff_buf_": {"X": "A"},
    "grpadff_tiehi": {"L_HI": "1"},
    "grpadff_tielo": {"L_LO": "0"},
}
SUPPLIES = ("VDD", "VSS")

# family prefix -> flip-flop: Liberty ff group (state IQ/IQN), the outputs it drives, and `data`: the
# input whose clk->Q tables are measured (the others held where next_state follows it)
SEQUENTIAL = {
    "grpadff_dfrbp_": {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B", "data": "D",
                       "outputs": {"Q": "IQ", "Q_N": "IQN"}},
    "grpadff_dfsbp_": {"clocked_on": "CLK", "next_state": "D", "preset": "!SET_B", "data": "D",
                       "outputs": {"Q": "IQ", "Q_N": "IQN"}},
    "grpadff_sdfrbp_": {"clocked_on": "CLK", "next_state": "(SCE&SCD)|(!SCE&D)", "clear": "!RESET_B", "data": "D",
                        "outputs": {"Q": "IQ", "Q_N": "IQN"},
                        "test_cell": {"next_state": "D", "scan_in": "SCD", "scan_enable": "SCE"}},
    "grpadff_sdfrsbp_": {"clocked_on": "CLK", "next_state": "(SCE&SCD)|(!SCE&D)", "clear": "!RESET_B", "preset": "!SET_B",
                         "clear_preset_var1": "L", "clear_preset_var2": "H", "data": "D",
                         "outputs": {"Q": "IQ", "Q_N": "IQN"},
                         "test_cell": {"next_state": "D", "scan_in": "SCD", "scan_enable": "SCE"}},
    "grpadff_dfrbpe_": {"clocked_on": "CLK", "next_state": "(DE&D)|(!DE&IQ)", "clear": "!RESET_B", "data": "D",
                        "outputs": {"Q": "IQ", "Q_N": "IQN"}},
}
STATE = "IQ"  # a next_state may read the stored state (enable flops)


def sequential(cell: str) -> dict:
    for prefix, f in SEQUENTIAL.items():
        if cell.startswith(prefix):
            return f
    return {}


def asynchronous(ff: dict) -> tuple:
    """(pin, level of Q while the pin is low) of a flop's asynchronous clear or preset (the clear
    of a flop with both: it wins, clear_preset_var1 L)"""
    return asynchronous_pins(ff)[0]


def asynchronous_pins(ff: dict) -> list:
    """[(pin, level of Q while the pin is low)] of every asynchronous input, in priority order"""
    return [(ff[k].lstrip("!"), q) for k, q in (("clear", 0), ("preset", 1)) if k in ff]


def others_inactive(ff: dict, pin: str, vdd: float) -> str:
    """DC sources holding the asynchronous inputs other than `pin` inactive (high)"""
    return "".join(f"VOFF_{p} {p} 0 {vdd}\n" for p, _ in asynchronous_pins(ff) if p != pin)


def data_pins(cell: str) -> list:
    """the inputs that next_state reads, in schematic order"""
    ff = sequential(cell)
    names = set(re.findall(r"[A-Za-z_]\w*", ff["next_state"]))
    return [p for p in pins(cell)[0] if p in names]


def steering(cell: str, pin: str) -> dict:
    """levels of the other data inputs under which next_state equals `pin` (for its setup/hold),
    whatever the stored state; failing that, levels that include the stored state IQ (an enable pin
    steers only against a known state)"""
    ff = sequential(cell)
    others = [p for p in data_pins(cell) if p != pin]
    for names in (others, others + [STATE]):
        for levels in itertools.product((0, 1), repeat=len(names)):
            fixed = dict(zip(names, levels))
            if all(evaluate(ff["next_state"], {STATE: q, **fixed, pin: v}) == v for v in (0, 1) for q in (0, 1)):
                return fixed
    raise SystemExit(f"{cell}: no levels of {', '.join(others)} (and {STATE}) make next_state follow {pin}")


def function(cell: str) -> dict:
    """output -> Liberty function (a flop's outputs follow its state IQ / IQN)"""
    for prefix, f in FUNCTIONS.items():
        if cell.startswith(prefix):
            return f
    return dict(sequential(cell).get("outputs", {}))


def pins(cell: str) -> tuple:
    """(inputs, outputs) in schematic order"""
    all_pins = [p for p in subckt_pins(all_text())[cell] if p not in SUPPLIES]
    outs = list(function(cell))
    return [p for p in all_pins if p not in outs], outs


def evaluate(expr: str, values: dict) -> int:
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    py = re.sub(r"\b([A-Za-z_]\w*)\b", lambda m: m.group(1) if m.group(1) in ("not", "and", "or") else f"_v['{m.group(1)}']", py)
    return int(bool(eval(py, {"_v": values})))  # noqa: S307 - expressions come from the table above


def truth_table(cell: str):
    ins, outs = pins(cell)
    f = function(cell)
    for bits in itertools.product((0, 1), repeat=len(ins)):
        vals = dict(zip(ins, bits))
        yield vals, {o: evaluate(f[o], vals) for o in outs}


def unate(cell: str, out: str, inp: str) -> str:
    """positive_unate / negative_unate / non_unate of out on inp, from the truth table"""
    rises, falls = False, False
    ins, _ = pins(cell)
    others = [p for p in ins if p != inp]
    for bits in itertools.product((0, 1), repeat=len(others)):
        base = dict(zip(others, bits))
        lo = evaluate(function(cell)[out], {**base, inp: 0})
        hi = evaluate(function(cell)[out], {**base, inp: 1})
        rises |= hi > lo
        falls |= hi < lo
    return "non_unate" if rises and falls else "positive_unate" if rises else "negative_unate"
