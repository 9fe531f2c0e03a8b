Schematic against extracted section1
====================================

Every row of ``signoff/bakshift.toml`` that a bench holds was run on the same cells twice, once with the schematic of section1 and once with section1 drawn and extracted (capacitance only). The other blocks are schematic with their estimated wire loads in both runs.

- schematic: ``signoff sim signoff/bakshift.toml trim irr noise im3 function cmfb_loop bias_startup model --schematic -j 5 --out build/review/schematic`` on commit 6ef015f
- extracted: the clean-clone ``.ci/run`` named in the README, whose table also stands in the datasheet

The schematic of section1 carries no wiring, because LVS refuses ideal capacitors, and its C1 arrays are sized for the drawn wiring. Its node 1 therefore sits about 8 % high in the schematic run, and the schematic column is not the product. The extracted column is.

Rows without mismatch show the layout's own effect. The rows with samples (irr, irr_stretch, trim_reach, f0_mismatch, bw_mismatch) are different draws in the two runs, because the extracted netlist numbers its devices anew, so a sample of one is not the same part as the same sample of the other.

Schematic section1
------------------

.. include:: data/characteristics_schematic.rst

Extracted section1
------------------

.. include:: data/characteristics.rst

- The schematic's light node 1 shows in the trim, which lands a code lower on the schematic (ff 0, tt 9, ss 28, against 1, 10 and 30 extracted).
- On the schematic one fast sample stays at code 0 at 4.1959 MHz, 0.04 % over the ceiling of the own row trim_reach, because its node 1 is light. The extracted run keeps every sample within 4.0019 to 4.1673 MHz. The ceiling at code 0 is the narrowest margin of the trim range (ff code 0 at 3.997 MHz extracted, K5 of the review table).
- The common-mode loop gain is met in both runs, 23.9 dB worst at ff 85 C 1.62 V code 31.
- Every other row is met in both runs.
