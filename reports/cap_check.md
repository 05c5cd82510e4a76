# Clock pin capacitance against a delay-matched load

Made by `bin/epcorner cap-check` at commit 4955748.

This check tells you whether the CLK capacitance that the library states for sg13g2_dfrbp_1 is the load that a clock driver's 50 % delay sees. You run it with `bin/epcorner cap-check`, and CI runs it on every commit. It fails if either edge misses by more than 3.0 %.

## What it runs

1. sg13g2_slgcp_1 drives the CLK pins of 4 sg13g2_dfrbp_1 through the threshold-shift layer at zero. Its CLK is a straight ramp of 0.0966 ns from 20 % to 80 %, the slew of the kit's delay axis nearest the edge that the gate gives four flip-flops. GATE is held high, so the enable is latched, and SCE is low. The flip-flops start cleared, D stays low and RESET_B is released before the clock edges (state q0d0), and each output carries the least grid load. You get the CLK to GCLK 50 % delay and the 20 % to 80 % slew of GCLK for each edge.
2. The same gate, with the same CLK edges, drives a capacitor on GCLK. For each edge a regula falsi search with the Illinois halving finds the capacitance that gives the same 50 % delay as the flip-flops. The bracket runs from 4 to 32 fF (1 to 8 fF a flip-flop) and is not widened; it closes to 0.01 fF within 16 steps, or the check fails. A quarter of the answer is the delay-matched load of one CLK pin.
3. The project's own capacitance transient of CLK in state q0d0 runs at the GCLK slew of step 1, the rising slew for the rising edge and the falling slew for the falling edge. Its charge from the start of each edge to the 50 % crossing, read by the library writer's reader and divided by half the supply, is the library's value.
4. Each edge of step 3 must lie within 3.0 % of step 2.

## Gate into 4 flip-flops

| edge | CLK to GCLK delay (ps) | GCLK slew, 20 % to 80 % (ps) |
|---|---|---|
| rise | 132.217 | 70.835 |
| fall | 119.274 | 47.519 |

## Delay-matched load

| edge | load on GCLK (fF) | a flip-flop (fF) | search steps | closed by |
|---|---|---|---|---|
| rise | 10.8512 | 2.7128 | 4 | a delay equal to the target as printed, to 0.001 ps |
| fall | 10.4518 | 2.6129 | 5 | a delay equal to the target as printed, to 0.001 ps |

## Project capacitance

| edge | slew (ns) | charge to 50 % over half the supply (fF) | delay-matched (fF) | error (%) | within 3.0 % |
|---|---|---|---|---|---|
| rise | 0.07083 | 2.7284 | 2.7128 | +0.58 | yes |
| fall | 0.04752 | 2.6128 | 2.6129 | -0.01 | yes |

## Charge over the whole swing

The same transient also gives the charge from the start of each edge to its end and 0.1 ns after it, divided by the supply: the earlier measure. You can read from it that the check would catch that value. It is reported, not gated.

| edge | whole swing (fF) | delay-matched (fF) | error (%) |
|---|---|---|---|
| rise | 3.7506 | 2.7128 | +38.25 |
| fall | 3.7477 | 2.6129 | +43.43 |

8 sessions, 14 transients.

Result: pass, rise +0.58 % and fall -0.01 % against a bound of 3.0 %.
