* Drive of the top bench and the model's block decks

* RF at prf_dbm available from 50 ohm
.param prf_dbm=-65
.param vsrc_peak={sqrt(8*50*1e-3*pow(10,prf_dbm/10))}
.param frf=1575.42e6

* LO period and edges
.param tlo={1/1571.328e6}
.param tedge=60p
