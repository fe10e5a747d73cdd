# vco_core devices grounded only through the substrate

After the shorts were fixed, signoff's LVS reported a bank switch that reached vss only through the substrate. The met4 ground strap under the tank devices was joined to the vss trunk by nothing but the guard rings, because the trunk stopped at its highest track, below the strap. The pair's guard rings had no metal at all. The trunk now runs up into the strap, and both pair rings drop to it on met2 between the tails.
