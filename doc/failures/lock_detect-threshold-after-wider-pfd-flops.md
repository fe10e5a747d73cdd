# lock_detect threshold after the wider pfd flops

The pfd's reset flops were redrawn four times as wide as the kit's dfrtp_1 to narrow the static offset under mismatch. Their reset inputs load the nand2 and buf_1 cells of the reset path four times as much, so the reset pulse grew from 381 to 428 ps at tt, while lock_detect's chain of the same cells kept its delay. The margin by which an up or dn pulse must outlast the reset pulse to set slip fell from 444 to 397 ps at tt (blocks bench, tt, schematic, commit d4e5114).

One more buf_1 at the end of the chain restores it to 497 ps at tt (blocks bench, tt, schematic, the commit that adds it), about the 0.5 ns that the lock rule is designed to.
