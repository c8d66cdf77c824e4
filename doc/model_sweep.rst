Model sweeps
============

The channel model converted 16384 evenly spaced pixel steps from -0.25 to 512.25 mV with its noise off, and 8192 with its noise on, at each corner. Each corner's parameters come from the model bench at that corner (trim search, noise run and dark reset crossing on the transistors). The model drives the conversion logic in Icarus. `make model-sweep` made this record at commit 01e0621.

With the noise off, INL and DNL come from the transition levels, each placed to within 0.031 LSB, so an INL near that figure is the sweep's own resolution. With the noise on, the codes are compared with their best-fit line. The INL is then the largest mean distance over a bin of 16 codes, and the error is the rms distance over the whole sweep, quantisation included.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - INL, noise off (LSB)
     - DNL, noise off (LSB)
     - Code width (LSB)
     - INL, noise on (LSB)
     - Error, noise on (LSB rms)
     - Noise after CDS (uVrms)
   * - typical (tt, 1.20 V, 27 C)
     - 16
     - 0.038
     - 0.062
     - 1.0004
     - 0.088
     - 0.422
     - 126.5
   * - slow (ss, 1.08 V, -20 C, wcs passives)
     - 26
     - 0.038
     - 0.060
     - 0.9983
     - 0.101
     - 0.434
     - 142.6
   * - fast (ff, 1.32 V, 85 C, bcs passives)
     - 5
     - 0.047
     - 0.061
     - 0.9998
     - 0.095
     - 0.476
     - 171.4

.. image:: model_sweep.png
