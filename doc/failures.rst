Design failures
===============

Each failure met while designing, with its cause and fix. The runs named "buffer loop deck" were a
scratch deck of the buffer and bias alone (loop broken at ``fbs`` with a large inductor, 2 pF load), which
is not kept; the fixes are checked by the committed benches named in each entry.

CS stage in triode at the bottom of the range
---------------------------------------------
The first cut matched the CS transistor's current density to the load mirror (both L = 10 um), which
cancels systematic offset. With ``out`` at 0.15 V the CS device then ran with Vds below its Vdsat, and
the second stage had 10 dB of gain at tt and 6.5 dB at sf (buffer loop deck). We moved the CS device into
weak inversion (two units of 10/2 um) and the load mirror to low overdrive (two units of 4/5 um a side),
so the CS gate and the mirror diode still sit within a few mV of each other at every corner. The second
stage now has 25 to 28 dB at 0.15 V. Covered by the function and stability rows.

Systematic offset of the first stage
------------------------------------
With a 2/5 um load mirror the diode sat 45 to 55 mV above the CS gate, which put up to 9.9 mV of
systematic offset on the output at tt (buffer loop deck). The 4/5 um mirror of the previous entry brings
the gap to under 12 mV at every corner and the function error to 0.3 mV or less.

Common-mode error from short PMOS mirror devices
------------------------------------------------
With the tail and the CS-stage source at L = 1 um, the output error moved by 2 mV between 0.15 V and
0.40 V in at ss (buffer loop deck), which is a first-stage CMRR of about 42 dB. The PMOS mirror went to
8/2 um units, and the error now moves by less than 0.3 mV across the range at every corner.

Bench buffers in the supply current
-----------------------------------
The first powerdown bench fed its own kit buffers (the digital pin drivers) from the measured supply,
which added about 10 nA at ff_hot. The bench drivers now have a supply of their own (``vdd_drv``) in every
bench.
