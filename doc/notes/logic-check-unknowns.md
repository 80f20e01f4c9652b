# Counter check passed on unknown counts

The first counter check compared each count with `!=`, which is unknown and therefore false
when the count is unknown, so every case passed while the counters were unknown. The check now
uses `!==` and fails any case whose count has an unknown bit. Copies of the counter with
swapped edges, a doubled rising count in place of the sum, no clear and a start sample one
edge late all fail it.

Icarus 13 also returned 1 from `$isunknown` of a concatenation of fully known port signals
inside an automatic task, so the check tests each signal on its own.
