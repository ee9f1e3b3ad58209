* ladder ac response at a fixed rail

.param rail=0.56
.include netlist/ladder.spice

xdut ip in op on vcore 0 ladder
xvcm vcm vcore 0 vcm_ref
vcore vcore 0 {rail}

* source 100 kOhm a side around vcm, load 2 pF a side
* The source senses vcm without loading it, so the input gates' current does not
* return through vcm_ref.
ecm cm_src 0 vcm 0 1
vsp sp cm_src dc 0 ac 0.5
vsn sn cm_src dc 0 ac -0.5
rsp sp ip 100k
rsn sn in 100k
clp op 0 2p
cln on 0 2p

.control
ac dec 40 1 2k
let h = db(v(op) - v(on))
meas ac gain10_db find h at=10
let level = gain10_db - 3
meas ac cutoff_hz when h=level fall=1
meas ac h500 find h at=500
let atten500_db = gain10_db - h500
print atten500_db
.endc
.end
