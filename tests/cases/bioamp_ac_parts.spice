* Parts of the ac bench's cases

* Nets named in the bench's nodeset
* ngspice stops on a nodeset of a net that does not exist, and the model keeps
* its summing nodes inside, so each case holds nets of these names at VCM.
.subckt bioamp_ac_nets XP XN YP YN V2P V2N VCM
RXP XP VCM 1
RXN XN VCM 1
RYP YP VCM 1
RYN YN VCM 1
RV2P V2P VCM 1
RV2N V2N VCM 1
.ends bioamp_ac_nets

* Notch, buffered at both ends
* OUT/IN = Z/(r + Z), Z = rs + sl + 1/(sc), about REF
.subckt bioamp_ac_notch IN OUT REF params: r=1meg rs=1meg l=1 c=1p
EIN drive REF IN REF 1
RSERIES drive shunt {r}
RSHUNT shunt middle {rs}
LSHUNT middle tank {l}
CSHUNT tank REF {c}
EOUT OUT REF shunt REF 1
.ends bioamp_ac_notch
