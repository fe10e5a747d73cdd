# vco_core varactors refused by Magic's full rules

The first drawing placed the varactors as the kit's Magic generator makes them by default, with a guard ring and several rows in one cell. Magic's full rules then flagged every finger twice for varac.5 (nwell must reach 0.15 um beyond the varactor poly), and four rows in one cell also broke it, although a lone row without a ring passes in Magic's own database. Once written to GDS and read back, even that row failed, because the generator's wells stop at the gate contacts. Each row is now its own cell without a ring, the rows stand 1.8 um apart, and the layout script draws one nwell over each row that reaches 0.2 um past the gate contacts. The varactor's third terminal is the substrate, which reaches vss through the guard rings of the transistors beside it.

One rule still fails: licon.16 ("all taps must be contacted") marks the gate region of all 240 fingers. A lone cap_var_lvt finger from the kit's generator is flagged the same way, and a cap_var_hvt finger is not, so the rule does not read the lvt varactor that the kit draws. The kit's KLayout deck passes the same fingers. The item stands in signoff/pending with a reason that starts with 'tool:', and tests/test_layout.py draws a lone finger of each kind to show that this is still so.
