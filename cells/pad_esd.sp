* Pad and ESD clamps
.subckt pad_esd pad vddq vss

* Clamps
Nclampn pad vss vss vss nmos_rvt l=20n nfin=40 asej={aj(40)} adej={aj(40)} psej={pj(40)} pdej={pj(40)} $ 40 fins: off, under 30 nA at 250 mV even hot
Nclampp pad vddq vddq vddq pmos_rvt l=20n nfin=40 asej={aj(40)} adej={aj(40)} psej={pj(40)} pdej={pj(40)} $ 40 fins: off while the pad is below vddq

* Pad metal
Cpad pad vss {197f*cscale} $ 197 fF: the clamps add 3 fF at 125 mV
.ends pad_esd
