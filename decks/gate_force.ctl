* ---- output-stage gate net forced
alter rgate = 1e-3
