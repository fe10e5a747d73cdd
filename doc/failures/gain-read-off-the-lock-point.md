# VCO gain read from levels centred off the lock point

The blocks bench centred its three settled levels on its first guess of the lock vctrl, taken from short runs of three bands at vmid. At tt that guess was 0.943 V and the lock point 0.900 V. The band's gain is not straight there: it rose from 49.6 MHz/V between 0.8 and 0.9 V to 62.6 MHz/V between 0.94 and 1.04 V, and a parabola through levels 0.043 V off the lock point gave 50.2 MHz/V, where the vco bench's levels, centred within 2 mV of it, gave 52.3. The two benches read the same frequencies within 0.2 MHz at the same vctrl; only the fit differed.

The routine now reads the band once more, centred on the lock point, whenever the lock point lies more than 0.02 V from the centre of the levels read, two added sets at most, and fails if it is still off centre after them. The blocks bench at tt then gave 52.27 MHz/V against the vco bench's 52.28.
