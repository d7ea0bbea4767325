* Far-end termination

.subckt termination pad vss

Rterm pad vss {50*res_scale}

.ends termination
