# Cinder-slope

Cinder-slope is a 10-bit single-slope ADC channel for the column readout of a
global-shutter image sensor on IHP SG13G2. It converts a pixel's reset and
signal levels with digital correlated double sampling over a 512 mV span
(0.5 mV LSB), counting a 25 MHz clock on both edges. A conversion of 64 reset
and 1024 signal codes takes 43.96 us back to back. The analog blocks are
hand-written SPICE on sg13_lv devices and cap_cmim capacitors, and the
conversion logic is synthesisable SystemVerilog, simulated with the analog
blocks in ngspice through d_cosim and Verilator.

The pixel and the ramp are summed on one gate of a subthreshold PMOS pair
through two equal MIM capacitors, and the other gate holds its auto-zero level.
Every decision therefore happens with the summing node back at its auto-zero
level, so the pair needs no common-mode range over the span and the decision
delay cancels in the CDS subtraction. The comparator is sized for noise by a
transient-based AC estimate, because ngspice devices are silent in a transient.

```
               iref 1 uA
                  |
             +---------+   vbp_cmp, vbp_cmp2       +-------------------------+
             |  bias   |-------------------------->|       comparator        |
             +---------+                           |                         |
                  | vbp_ramp, vcp_ramp    pix ---->| Cs 0.5p --+             |
                  v                                |           +- sum -> M1  |
 trim[4:0] -> +----------+  ramp (+4 pF) -------->| Cr 0.5p --+     stage 1 |-> stage 2 -> buffer -> cmp
 ramp_rst --> | ramp_gen |                         | Ch 1.0p ---- hold -> M2 |
              +----------+         az, ramp_rst -->| auto-zero switches      |
                                                   +-------------------------+
 clk, rst_n, start, ramp_len[10:0], cmp --> [ ctrl ] --> az, ramp_rst, tx, code[9:0], cds[11:0], valid, over, under
```

## Results

RESULTS_TABLE

## Getting started

The project needs `signoff`, the sign-off command installed on the design
machines, and only a last line of `SIGNOFF PASS` from it is signed off. A run
that ends in `SIGNOFF OPEN` has failed only on rows listed in
`signoff/pending`, and is not a sign-off. The other tools are ngspice 45 with
its vlnggen script, Verilator, Yosys with read_slang, Icarus Verilog and the
IHP SG13G2 PDK under `$PDK_ROOT`. The Python measurement code needs numpy and
scipy (`requirements.txt`).

| Command | What it does |
|---|---|
| `make convert` | builds the logic and converts four rows with the whole channel at the typical corner, printing each code |
| `make check` | builds the logic, runs the tests, runs `signoff run signoff/cinder_slope.toml` and prints the open items; `.ci/run` calls it |

Other targets are `make lint`, `make synth` (Yosys, cell count) and `make cosim`
(the d_cosim library alone).

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: `comparator`, `ramp_gen`, `bias`, and `channel`, which wires them |
| `rtl/` | `ctrl.sv`, the conversion logic, and `ctrl_cosim.sv`, its d_cosim wrapper |
| `benches/` | the benches that signoff runs, as plain decks or Python command benches |
| `cinder/` | measurement code: noise estimator, trim search, ramp slope and INL, crossing times, deck assembly |
| `tests/` | pytest tests of the measurement code and the logic's testbench |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review table and design failures |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -20 to 85 C |
| iref | input | 1 uA reference current into the macro |
| pix | analog input | column line from the pixel source follower |
| ramp | analog output | ramp shared with the neighbouring channels (4 pF of them) |
| trim[4:0] | input | ramp slope trim, binary, 1 % a step, code 0 at -15.5 % |
| clk | input | 25 MHz conversion clock |
| rst_n | input | asynchronous reset, active low, returns to idle |
| start | input | starts a conversion at the next clock; held high, conversions follow back to back |
| ramp_len[10:0] | input | signal-ramp length in codes, taken when a conversion starts; above 1088 taken as 1088, 0 as 1 |
| code[9:0] | output | CDS code, D_sig - D_rst rounded to whole codes and clipped to 0..1023 |
| cds[11:0] | output | the same result, signed and unclipped |
| valid | output | one-cycle strobe with a new result |
| tx | output | one-cycle strobe for the pixel's charge transfer |
| over, under | output | no signal decision, or code above 1023; no reset decision, or code below 0 |

## Conversion sequence

While idle or in reset, az is closed and the ramp is held at ground, so the
comparator stays auto-zeroed. cmp is sampled on both clock edges, so both
counts are in half codes, and a decision is a low-to-high transition of cmp
inside its window.

| Cycles | Phase | az | ramp_rst |
|---|---|---|---|
| 1 | ramp reset to ground (back to back only) | 1 | 1 |
| 2 to 9 | auto-zero and 8-code pre-run; az opens on the falling edge of cycle 9 | 1 | 0 |
| 10 | stage-1 output pulled to its not-crossed side | 0 | 1 |
| 11 to 74 | reset ramp, D_rst counted; tx strobes in cycle 73 | 0 | 0 |
| 75 | ramp reset, stage-1 output pulled | 0 | 1 |
| 76 to 75 + ramp_len | signal ramp, D_sig counted; results registered on the edge that ends it | 0 | 0 |

tx comes two cycles before the end of the reset ramp so that the pixel has
120 ns to settle before the ramp is released again. A pixel still moving after
the release would drag the floating ramp through Cs and Cr.

## Open items

Every row that is not met yet, and every part of the specification that is not
built yet, is listed with its reason in `signoff/pending`, which `make check`
prints.
