# Bring-up code reported an unreachable target as a lock failure

The first bring-up code took any failed flag seen after done as a lock failure. A target 3 % above band 0's reach or 3 % below band 31's lies within a sixteenth of the target count of that band at vmid, so the search ends done, the pump is enabled and the reach check fails the closed loop after 1,024 cycles of slip. On the three tuning tables in tests/cases both targets were reported as lock_failed, with counts of 497 at band 0 and 528 at band 31 against 512, so bringup_unreachable_reported read 0. The code now reads BAND and COUNT before it decides, and takes a failure after done at code 0 with a count more than one under the target, or at code 31 with a count more than one over it, as a failed search. A zero count stays a lock failure, since a stopped VCO ends the closed loop the same way.
