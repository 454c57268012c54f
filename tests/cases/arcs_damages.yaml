# Liberty copies made by tests/test_arcs.py from the committed Liberty of `corner`, checked by grpadff/verify/arcs.py.
# good: the copy every damage starts from; the timing_type of each Q_N <- asynchronous pin group, by the kind of
# the pin in the ff group (a clear pin sets Q_N high: preset, as the kit writes it; a preset pin: clear).
# damages: one arc each, the least damage the checks must see; lint: the "<cell> <pin> <- <related>" each
# arc_type_errors line must begin with (exactly these, in order); untimed: exactly what untimed_async_arcs returns.
corner: tt
good:
  Q_N: {clear: preset, preset: clear}
damages:
  qn_reset_back_to_clear:
    {cell: grpadff_sdfrbp_1, pin: Q_N, related: RESET_B, timing_type: clear,
     lint: ["grpadff_sdfrbp_1 Q_N <- RESET_B"], untimed: ["grpadff_sdfrbp_1 RESET_B -> Q_N: no path in OpenSTA"]}
  q_set_made_clear:
    {cell: grpadff_dfsbp_1, pin: Q, related: SET_B, timing_type: clear,
     lint: ["grpadff_dfsbp_1 Q <- SET_B"], untimed: ["grpadff_dfsbp_1 SET_B -> Q: no path in OpenSTA"]}
  q_reset_group_deleted:
    {cell: grpadff_dfrbp_2, pin: Q, related: RESET_B, delete: true,
     lint: [], untimed: ["grpadff_dfrbp_2 RESET_B -> Q: no path in OpenSTA"]}
