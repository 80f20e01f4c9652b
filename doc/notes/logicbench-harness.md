# Logic bench harness at time zero

The first logic bench set a case's oscillator controls (`osc_on` low for a dead feedback,
`tuning_frozen` high) at time zero, and the first cold-start bench tied them to constants. Either
way the control ports of the model changed at time zero, while the logic's outputs were still
unknown because its reset had not yet fallen. The model's check on unknown controls then
reported `pump_en x preset_en x` in every such case, although the logic was never wrong.

The controls are now variables with initial values, so nothing on the model's ports changes at
time zero, and a case's own controls are applied at 20 ns, once the reset (asserted at 2 ns) has
made the logic's outputs known. The reset is released at 100 ns in every case.

The first case table was a `case` statement on the case name. Icarus 13 compiles a `case` on a
string but fails at run time with `%cmp/u operand width mismatch`, so the table is now a chain
of `if` statements.
