# slake_ctrl COUNT torn across its two registers

COUNT_LO and COUNT_HI both returned the live count. With the pair read on every other cycle through a search and lock at tt, 3 of 1,059 pairs were torn on the earlier RTL (385 read while the count was 129, 263 while it was 519 and 764 while it was 508). Reads have no strobe, so the edge that ends a cycle addressing COUNT_LO now takes bits 11:8 for COUNT_HI, and the register map and the C header state the read order. The count_read_whole case reads no torn pair in 1,059, 4 of which straddle a change of the count.
