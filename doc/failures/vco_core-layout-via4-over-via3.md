# vco_core via4 over the MIM top plates

When the met5 tank line was narrowed to a riser over each top plate, Magic's full rules flagged 262 MIM contacts under 0.32 um wide (via3.1 + 2 * via3.4). A via4 that covered part of a via3 on the top plate split that contact in Magic's view. Each via4 now sits centred over a square of four via3, every fifth pitch of the generator's array.
