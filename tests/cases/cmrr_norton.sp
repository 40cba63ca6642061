linear amplifier of known norton form for the cmrr bench's solve

* i_out = gd vd + gc vc - yo v_out
* gd = 1 mS, gc = 0.1 uS (1 + j f / fc) with fc set by ccm, yo = 1 uS + j w 1 pF
vmidsrc vmidg 0 dc 0.9 ac 0
rmid vmidg vmid 50
vinsrc ing vmidg dc 0 ac 0
rin ing in 50

* resistive feedback as rin1 and rf1
rin1 in s1 10k
rf1 s1 u 20k
cout u 0 0.2p
iinject 0 u dc 0 ac 0

* differential transconductance
gdiff 0 amp vmid s1 1m

* common mode, its conductance and its capacitance
ehalf half 0 vmid 0 0.5
ecommon common half s1 0 0.5
gcommon 0 amp common 0 0.1u
ccm common cm_return 15.9155f
vcm cm_return 0 dc 0
fcommon 0 amp vcm 1

* output admittance
ro amp 0 1meg
co amp 0 1p

vsense amp u dc 0
