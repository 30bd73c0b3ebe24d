* Bench fixtures shared by the thetasf decks: what the chip around the IP provides.
* Not part of the IP.

* The chip's bias current: a PMOS mirror on the bench's own supply, so that its current is
* not counted in the IP's supply current. Its output pushes I = iset into the ibias pin.
.subckt tb_ibias vddb out iset=100n
Iref pd 0 {iset}
XPd pd pd vddb vddb sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPo out pd vddb vddb sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends tb_ibias

* Load of one output: 0.5 pF of cap_cmim to ground plus the gate of the next stage.
.subckt tb_load out vss
XCl out vss cap_cmim w=18.26u l=18.26u
XMg vss out vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends tb_load
