ppf block bench
.param lin=0.75n qtank=12 ftank=24.125g
.param rlin={6.283185307*ftank*lin/2/qtank}
.param rreplica=37.7k

vsupply vdd 0 {vdd}
vcollector col 0 0.4

* lo port
vlo lo_p lo_n dc 0 ac 1 portnum 1 z0 100

* sp needs two ports, so port 2 sits on its own load
vdummy dummy 0 dc 0 ac 0 portnum 2 z0 100
rdummy dummy 0 100

* input shunt inductor, centre tap to vss
llin_p lo_p lin_p {lin/2}
rlin_p lin_p 0 {rlin}
llin_n lo_n lin_n {lin/2}
rlin_n lin_n 0 {rlin}

xppf lo_p lo_n vb i_p i_n q_p q_n 0 ppf

* vga bias reference
* rreplica is the dc feed seen by one unit emitter of the loads: 12 times the arm
* (1 kohm rppd plus two rsil) and 48 times the shared 500 ohm rppd. the replica
* then takes the same base drop, and every load device runs near 300 uA.
iref vdd ref dc 100u
xqref ref refb 0 0 npn13G2 Nx=1
rreplica ref refb {rreplica}
evb vb 0 ref 0 1

* transconductor replicas
xqa1 col i_p 0 0 npn13G2 Nx=3
xqa2 col i_p 0 0 npn13G2 Nx=3
xqa3 col i_p 0 0 npn13G2 Nx=3
xqa4 col i_p 0 0 npn13G2 Nx=3
xqb1 col i_n 0 0 npn13G2 Nx=3
xqb2 col i_n 0 0 npn13G2 Nx=3
xqb3 col i_n 0 0 npn13G2 Nx=3
xqb4 col i_n 0 0 npn13G2 Nx=3
xqc1 col q_p 0 0 npn13G2 Nx=3
xqc2 col q_p 0 0 npn13G2 Nx=3
xqc3 col q_p 0 0 npn13G2 Nx=3
xqc4 col q_p 0 0 npn13G2 Nx=3
xqd1 col q_n 0 0 npn13G2 Nx=3
xqd2 col q_n 0 0 npn13G2 Nx=3
xqd3 col q_n 0 0 npn13G2 Nx=3
xqd4 col q_n 0 0 npn13G2 Nx=3

* route to the vga
cwire_i_p i_p 0 10f
cwire_i_n i_n 0 10f
cwire_q_p q_p 0 10f
cwire_q_n q_n 0 10f

.control
op
let ic_load = -1e6*i(vcollector)/16
let vb_load = v(i_p)
let vb_i_q = 1e3*(v(i_p)-v(q_p))
let feed_drop = 1e3*(v(vb)-v(i_p))
echo "ic_load_ua = $&ic_load"
echo "vbe_load_v = $&vb_load"
echo "vbe_i_minus_q_mv = $&vb_i_q"
echo "feed_drop_mv = $&feed_drop"

sp lin 3 24e9 24.25e9
let s11_db = db(s_1_1)
let s11_max_db = vecmax(s11_db)
let s11_db_24g000 = s11_db[0]
echo "s11_db_24g000 = $&s11_db_24g000"
let s11_db_24g125 = s11_db[1]
echo "s11_db_24g125 = $&s11_db_24g125"
let s11_db_24g250 = s11_db[2]
echo "s11_db_24g250 = $&s11_db_24g250"
echo "s11_max_db = $&s11_max_db"

ac lin 3 24e9 24.25e9
let vi = v(i_p)-v(i_n)
let vq = v(q_p)-v(q_n)
let phase_err = 180/pi*cph(vq/vi)-90
let amp_imb = db(vq/vi)
let loss = db(vi/0.5)

let phase_err_deg_24g000 = phase_err[0]
echo "phase_err_deg_24g000 = $&phase_err_deg_24g000"
let phase_err_deg_24g125 = phase_err[1]
echo "phase_err_deg_24g125 = $&phase_err_deg_24g125"
let phase_err_deg_24g250 = phase_err[2]
echo "phase_err_deg_24g250 = $&phase_err_deg_24g250"
let amp_imb_db_24g000 = amp_imb[0]
echo "amp_imb_db_24g000 = $&amp_imb_db_24g000"
let amp_imb_db_24g125 = amp_imb[1]
echo "amp_imb_db_24g125 = $&amp_imb_db_24g125"
let amp_imb_db_24g250 = amp_imb[2]
echo "amp_imb_db_24g250 = $&amp_imb_db_24g250"
let loss_db_24g000 = loss[0]
echo "loss_db_24g000 = $&loss_db_24g000"
let loss_db_24g125 = loss[1]
echo "loss_db_24g125 = $&loss_db_24g125"
let loss_db_24g250 = loss[2]
echo "loss_db_24g250 = $&loss_db_24g250"

let phase_abs = abs(phase_err)
let amp_abs = abs(amp_imb)
let phase_err_max_deg = vecmax(phase_abs)
let amp_imb_max_db = vecmax(amp_abs)
let loss_max_db = -vecmin(loss)
echo "phase_err_max_deg = $&phase_err_max_deg"
echo "amp_imb_max_db = $&amp_imb_max_db"
echo "loss_max_db = $&loss_max_db"
.endc
.end
