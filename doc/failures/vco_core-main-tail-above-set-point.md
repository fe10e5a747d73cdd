# vco_core swing above the set point with a high reference

The main tail was 110 times the 20 uA reference, 2.2 mA, and the amplitude loop could only add current through the auxiliary tail. With the bias block's references at 37 uA (ff, 125 C) the main tail alone carried about 4 mA, the auxiliary tail was fully off and the swing settled 41.8 % above its set point, out of the loop's reach. Without the auxiliary tail, band 0 at ff and -40 C needs about 2.35 mA for 1.6 V, which is the highest-swing case of the bank. The main tail was cut to 80 times the reference (1.6 mA), so that even a reference 25 % high leaves band 0 near 1.38 V with the auxiliary tail off. The auxiliary tail was widened in range to a 6 mA cap at the nominal reference, so band 31 at ss with both references 25 % low still reaches 1.54 V.
