Range B overload with the Randles cell
* The cell carries about 50 nA through its 20 Mohm, above the 18.75 nA full scale.
.param overload_source=0
.include $ROOT/benches/overload.inc
.end
