# Measurement test inputs

`ring3.sp` is a plain ring of three inverters in sg13_lv_nmos and sg13_lv_pmos at tt, 1.2 V and 27 C, used by `tests/test_measure.py` to compare the FFT frequency with the zero-crossing frequency on a simulated waveform. The ring devices are 0.35 um long so that it runs near 1.6 GHz, close to the 1.47 GHz reference, and a fourth inverter on VDDO drives 20 fF as the output buffer does in the tune testbench. It writes the columns of the tune testbench, with VC tied to nothing.

The test runs the deck with ngspice in a temporary folder beside a copy of the kit's `.spiceinit`, so no waveform is committed. The deck keeps only 2.5 ns to 16.5 ns of the transient (5 ps step), which holds the 21 rising crossings needed after 3 ns of settling.
