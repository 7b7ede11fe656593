bias_cgm operating point
.include ../../cells/bias_cgm.spice

vdd vdd 0 {vdd}
vload vddl 0 {vdd}
xdut vdd 0 vbp vbpc vbn boost settle fast bias_cgm

* MIRROR LOADS
* A unit NMOS, and a unit PMOS under a cascode from vbpc, as the blocks mirror them.
vmeasn sinkn 0 {vdd/2}
XMLN sinkn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vmeasp sourcep 0 {vdd/2}
XMCP sourcep vbpc tailp vddl sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMLP tailp vbp vddl vddl sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

.control
op

let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vsgp_v = v(vdd) - v(vbp)
let vbpc_v = v(vbpc)
let vdd_minus_vbpc_v = v(vdd) - v(vbpc)
let ibn_ua = -i(vmeasn) * 1e6
let ibp_ua = i(vmeasp) * 1e6
let idiode_n_ua = @n.xdut.xmn5.nsg13_lv_nmos[ids] * 1e6
let idiode_p_ua = @n.xdut.xmn6.nsg13_lv_nmos[ids] * 1e6
let icore_ua = @n.xdut.xmn1.nsg13_lv_nmos[ids] * 1e6
let vds_load_n_v = v(sinkn)
let vsd_load_p_v = v(vddl) - v(tailp)
let idd_ua = -i(vdd) * 1e6

echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vsgp_v = $&vsgp_v"
echo "vbpc_v = $&vbpc_v"
echo "vdd_minus_vbpc_v = $&vdd_minus_vbpc_v"
echo "ibn_ua = $&ibn_ua"
echo "ibp_ua = $&ibp_ua"
echo "idiode_n_ua = $&idiode_n_ua"
echo "idiode_p_ua = $&idiode_p_ua"
echo "icore_ua = $&icore_ua"
echo "vds_load_n_v = $&vds_load_n_v"
echo "vsd_load_p_v = $&vsd_load_p_v"
echo "idd_ua = $&idd_ua"
.endc
.end
