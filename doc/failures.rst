Design failures
===============

Each failure met while designing the channel, with its cause and its fix.
Figures name the scratch or bench run that showed them.

Ramp generator and bias
-----------------------

Untrimmed ramp current 18 to 36 % high
   Cause: the l = 4 um NMOS mirrors of the reference ran in weak inversion,
   with the diode at 0.26 V and the outputs near 0.94 V, so drain-induced
   barrier lowering set the ratio. Fix: a stacked-diode reference that
   cascodes every mirror. The ramp current now stays between 202.8 and
   206.6 nA over the three corners (ramp scratch decks at each corner).

Ramp reference cascode in triode
   Cause: the small PMOS units of the ramp source have only 0.15 to 0.35 V of
   source-gate voltage, less than their own drain voltage plus a cascode's
   saturation voltage. Fix: a plain diode of 197 units. The ratio error left
   is 0.1 % at typical and 1.4 % at fast, which trim absorbs.

NMOS on the negative pump node leaked 1.2 nA at fast
   Cause: with its body at vss, the source junction of an NMOS whose source
   sits 0.25 to 0.3 V below vss is forward-biased. Fix: the three NMOS on the
   pump node sit in an isolated p-well whose body is the pump node.

Pump droop of 72 mV over a ramp at fast
   Cause: gate tunnelling in the NMOS that holds the pump, and off current in
   the pull-ups and the clamp (1.2 nA in all). Fix: a smaller holding NMOS,
   the clamp driven from the switch gate in place of a separate inverter, two
   clamp devices in series and a guard PMOS on the gate pull-up. The leakage
   is now 0.25 nA and the droop 11 mV.

Reset from the top of the ramp incomplete at slow
   Cause: a 4 um switch is current-limited while its drain is high, and left
   63 uV (0.13 LSB) after one cycle from 544 mV. Fix: a 5 um switch, which
   leaves 0.7 uV.

Conversion logic
----------------

No d_cosim library from vlnggen
   Cause: vlnggen names the library after its first argument that ends in
   ``.v``, so with only ``.sv`` sources it wrote a hidden file called ``.so``.
   Fix: the Makefile links the wrapper into the build folder as a ``.v`` file,
   and fails when the library is missing, because ngspice exits 0 after a
   vlnggen error.

Outputs unknown or wrong until the first clock edge
   Cause: rst_n is low from time zero, so the asynchronous reset never sees a
   falling edge. Icarus left the outputs unknown and Verilator started az at 0.
   Fix: every flop resets to 0, and az and ramp_rst are driven inverted from
   flops, so the zero state is the reset state.
