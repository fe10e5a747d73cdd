# model loop lost an fb edge to rounding

The first cut of the cycle-stepped loop decided whether an fb edge fell inside a pump segment by comparing the divider phase that the segment would add with the phase still needed for the edge. When the edge fell within a few attoseconds of a segment's end, the comparison could come out false while the sum of the two phases rounded up to the edge. The divider phase then passed the edge without reporting it, the PFD lost one fb edge and the loop slipped a whole reference cycle. A phase step of 20 ps run for 3,000 cycles jumped to 9.8 ns of error after 1,318 cycles and pumped vctrl to 2.4 V. The divider phase is now counted from the last fb edge, an edge within a femtosecond of the segment's end is taken, and a segment without an edge is never allowed to reach the edge's phase. The same run now settles to zero error and follows the closed-loop step response to within 0.04 of the step.
