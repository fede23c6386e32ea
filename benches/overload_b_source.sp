Range B overload with the Randles cell and a bench source far above full scale
* overload_source comes from the row's sweep.
.include $ROOT/benches/overload.inc
.end
