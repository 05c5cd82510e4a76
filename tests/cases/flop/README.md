# Flip-flop cases

These session logs are written by the project for the both-asserted tests in tests/flop.test. Each holds the level measurement `level.clear_preset` of sg13g2_sdfbbp_1 as templates/level.ctl prints it: the levels of Q and Q_N after the clear came first, then after the preset came first. The values are made up for the tests, not taken from a run.

| file | what it holds |
|---|---|
| both_good.log | Q high and Q_N low in both orders |
| both_garbled.log | a level of nan |
| both_short.log | three levels for four probes |
| both_truncated.log | a log that stops before the levels line |
