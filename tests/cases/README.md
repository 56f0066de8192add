# tests/cases

Inputs that the project writes for its tests (edited copies of tests/fixtures and decks written for the tests).

| file | what | used by |
| --- | --- | --- |
| `seq_header_no_time_unit.lib` | `../fixtures/seq_header.lib` with its `time_unit` line removed | `libread.test` |
| `seq_header_bad_threshold.lib` | the same with `input_threshold_pct_rise : 50%;` (not a number) | `libread.test` |
| `seq_header_truncated.lib` | the same with its last two closing braces cut | `libread.test` |
| `fault_head.sp` | a deck head (resistor, `op`, `{points}`) for hand-written failing points | `faults.test` |
| `cache_key_point.tcl` | builds the cache key of one DFFHQNx1 noise point; run in a project copy | `cache.test` |
