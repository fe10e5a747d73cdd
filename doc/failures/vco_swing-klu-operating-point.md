# vco_swing and pump gain deck on KLU

The VCO decks of vco_swing and the pump bench's VCO gain deck were moved to the KLU solver to save CPU time. After the follower-source bypass was added to vco_core, the operating point of vco_swing in band 15 at tt and -40 C overflowed the varactor model under KLU ("out of range for cosh"), and the default solver reached it. The same overflow had already kept the pump decks on the default solver at tt, and it struck the gain deck at ff in a mismatch sample during the supply-pushing trials (bench runs, schematic, commits 78a877f and eea0aec). Both benches are back on the default solver. vco_swing then took 164 to 211 CPU-s a run in the CI run of commit 78a877f, some of them over the 200 CPU-s budget (signoff/pending).
