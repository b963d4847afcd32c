* the replica with the capacitor of bit 7 drawn as two devices of half the area
.subckt flusram_replica RWLR TRIM0 TRIM1 TRIM2 PCHB SAE VDD VSS
X1 rblr f1 cap_cmim w=7.69u l=7.69u
X2 rblr f2 cap_cmim w=8.78u l=8.78u
X3 rblr f3 cap_cmim w=10.2u l=10.2u
X4 rblr f4 cap_cmim w=11.59u l=11.59u
X5 rblr f5 cap_cmim w=13.48u l=13.48u
X6 rblr f6 cap_cmim w=15.66u l=15.66u
X7 rblr f7 cap_cmim w=12.9u l=12.9u
X8 rblr f7 cap_cmim w=12.9u l=12.9u
.ends flusram_replica
