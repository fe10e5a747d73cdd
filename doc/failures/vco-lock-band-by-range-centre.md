# The vco bench chose another lock band than the band search at ff

The vco bench took as its lock band the band whose tuning range, between vctrl 0.4 and 1.4 V, is most nearly centred on 3.2 GHz. The band search keeps the band whose count at vmid is nearest the target, and vmid is half the supply: 0.943 V at ff. The gain curve is far from straight (its slope has a minimum near the middle of the range and rises towards both ends), so the mean of a band's ends is not its frequency at vmid. In the CI run of commit 3a1b023 the vco bench read band 24 at ff, which reaches 3.2 GHz at 0.79 V with 100.6 MHz/V, while the blocks bench and the model's search settled on band 25, which reaches it at 0.956 V with 53.9 MHz/V: the two benches' gains differed by 87 %. The pump bench also ran band 24 at ff.

The vco bench now reads vmid from the bias block's operating point, starts from the band centred on the target, and when that band's settled lock point lies more than half a band step from vmid, reads the neighbouring band towards vmid as well and keeps whichever locks nearer vmid. The pump bench runs band 25 at ff.
