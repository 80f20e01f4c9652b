# Icarus pitfalls met in the model

The first parameter reader and assertions crashed or misread in six ways, all from Icarus 13
itself.

A `case` on a `string` compiles but fails at run time with an operand width error, so every key is
matched with `if (key == "...")` instead.

Icarus does not know the `"\r"` escape and reads it as the letter r. The comment stripper cut
`corner tt` after "co". It now stops only at `#` and newline, and `$sscanf` skips any carriage
return as white space.

A task called with an element of a package array as its output argument (`tune_start[band]`) made
vvp exit with a segmentation fault and no message. The reader now passes local variables and copies
them into the arrays.

The first search for the nearest measured band, a function with `continue` and an early `return`
inside two nested loops, also crashed vvp. Written with a result variable and no early exit, it
runs.

Functions cannot have output arguments, and a function cannot call a task. Lookups that return more
than one value keep the extra ones in module variables.

`$isunknown({a, b})` returns 1 for a concatenation of known ports (seen with one port tied to
`1'b0`), which raised false alarms. The model's assertions test `(^bus) === 1'bx` instead.

The reader that splits lines into words (for Verilator, see model-verilator.md) met three more.
Icarus has no `getc` method on a string, so a letter is read as `text[i]`. It takes no element of
a string array as the text of `$sscanf`, so the word is copied into a local string first. A
conditional expression with a string on one side and `""` on the other fails to elaborate
("Data types string and bool of ternary do not match"), so the copy is an `if` instead.
