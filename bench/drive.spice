* Drive of the benches: band, RF and LO

* band 1 is L1 and band 2 is L2; a configuration's corners set it
.param band=1
.include ../ip/band.spice

* RF at prf_dbm available from 50 ohm
.param prf_dbm=-65
.param vsrc_peak={sqrt(8*50*1e-3*pow(10,prf_dbm/10))}
.param frf={f_band}

* LO one IF below the band, its period and edges
.param flo={(n_rf - 1) * f_if}
.param tlo={1/flo}
.param tedge=60p
