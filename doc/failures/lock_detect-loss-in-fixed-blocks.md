# lock_detect loss counted in fixed 16-cycle blocks

Loss of lock was counted in 16-cycle blocks from the cycle in which lock was declared, so six slips split three and three across a block edge were never flagged. The loss_burst case showed this on the earlier RTL. The lock detector now keeps the slips of the previous 15 cycles and flags loss at a slip that makes 4 in any 16 consecutive cycles, and the model does the same.
