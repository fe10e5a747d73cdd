# loop start probe read with the pump enabled

The loop benches once took the first divided edge from a third open-loop probe run with the pump enabled and the reference held low. With no reference edge the PFD sets dn on the first fb edge and never resets it, so the pump sinks its full current for the whole probe. vctrl ran down, so the frequency the probe read (3.11 GHz at tt in band 13 from 0.9 V) was not that of its preset, and the pump trims it settled to (0.82 and 1.40 V) were those of a pump stuck in one state rather than of an idle one at vctrl (0.72 and 1.28 V). The first edge comes within a nanosecond of the divider release, before the pump has moved vctrl, so the lead it gave was still right. The probe was dropped. The first edge is now interpolated to the lock point between the two tuning probes, which run with the pump disabled, and the loop bench leaves the pump trims to the operating point at the preset vctrl.
