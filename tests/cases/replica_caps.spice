* seven trim capacitors of the replica, out of order and in both cases, as extraction writes them
.subckt flusram_column RWL0 SAE Q VDD VSS
X0 Q SAE VSS VSS sg13_lv_nmos w=0.3u l=0.25u
X1 rblr f1 cap_cmim l=1.1u w=1.1u
.ends flusram_column

.subckt flusram_replica RWLR TRIM0 TRIM1 TRIM2 PCHB SAE VDD VSS
X14 rblr f1 cap_cmim l=7.69u w=7.69u
X33 rblr f6 cap_cmim l=15.66u w=15.66u
X34 rblr F2 CAP_CMIM l=8.78u w=8.78u
X40 rblr RWLR VSS VSS sg13_lv_nmos w=0.3u l=0.25u
X49 rblr f5 cap_cmim l=13.48u w=13.48u
X52 rblr f4 cap_cmim w=11.59u
+ l=11.6u
X112 rblr f3 cap_cmim l=10.2u w=10.2u
X165 rblr f7 cap_cmim l=18.25u w=18.25u
Cw0 rblr VSS 1.5e-15
.ends flusram_replica
