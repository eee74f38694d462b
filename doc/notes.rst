Design notes
============

Each design failure met while building the stage, with its cause and fix, and every attempt at a figure that still misses. Figures name the run that made them and say schematic, model or extracted.

Bench and tool failures
-----------------------

Logic sink would not repeat
   The seeded sink that stands for the shared logic was first written as a 20-cycle PWL with ``r=0``. ngspice refuses ``r=`` on a current source ("unknown parameter (r)") and aborts the run. The generator now writes 250 cycles (25 us) outright, longer than any bench run.
