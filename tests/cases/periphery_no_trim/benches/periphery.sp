* periphery bench with two of the three trim sources
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
.control
tran 10n 2u
.endc
.end
