"""make char: ngspice characterization of the extracted netlists, one measurement one module.

  axes.py        the kit's table axes and thresholds of a corner (kit Liberty), the constraint axis
  bench.py       what every deck shares: the cell under test, input ramps, PWL waves, one ngspice run
  search.py      count-limited searches (bisection, bracket from a guess) and the worst over settings
  settings.py    the data settings of a flop that next_state allows (constraints, widths, arcs)
  loads.py       max_capacitance of each output (its transition at the Liberty max_transition) and the load axis
  delay.py       delay arcs: combinational tables, CLK -> Q/Q_N tables, the CLK pin's clock-only energy
  async_arc.py   clear/preset arcs at both CLK levels (worst kept), their energy, the pins' own energy
  constraint.py  setup, hold, recovery, removal tables over (constrained pin slew, clock slew)
  pulse_width.py minimum pulse widths of CLK (both stored values) and of the clear/preset pins
  power.py       internal energy and capacitance of the data pins
  leakage.py     leakage of every state (inputs and stored value), input gate leakage included
  procedures.py  the registry: which procedures a cell gets, run in order, one JSON per cell and corner
  __main__.py    python -m grpadff.char [cell...] (CORNERS=tt,ss in the environment)

Nothing here imports grpadff.views or the checks; the package's modules import each other only
downwards (procedures -> measurements -> bench/search/settings -> axes)."""
