* ==============================================================================
* ota.spice  Shared four-input gain-boosted folded-cascode OTA
* ==============================================================================
* Sizes are the parameters of sizes.spice, written by andlay.sizing.ota.

* ------------------------------------------------------------------------------
* Bias: master, references, cascode replicas, clamp levels, current lines
* ------------------------------------------------------------------------------

.subckt ota_bias ibias vbp vbpx vbnx vbn2 vcm vrefn vrefp vcasn vcasp vcln vclp vdd vss
XMmaster   ibias ibias vss   vss  sg13_lv_nmos w={w_bias_master}    l={l_bias_master}    ng={nf_bias_master}

* level 1: a plain mirror for the reference branches
XMlv1n     vbp0  ibias vss   vss  sg13_lv_nmos w={w_bias_level1_n}  l={l_bias_level1_n}  ng={nf_bias_level1_n}
XMlv1p     vbp0  vbp0  vdd   vdd  sg13_lv_pmos w={w_bias_level1_p}  l={l_bias_level1_p}  ng={nf_bias_level1_p}

* stacked diodes give the generator cascodes a source near the master's VGS
XMstks     vcb   vbp0  vdd   vdd  sg13_lv_pmos w={w_bias_stack_src} l={l_bias_stack_src} ng={nf_bias_stack_src}
XMstkc     vcb   vcb   stk   vss  sg13_lv_nmos w={w_bias_stack_cas} l={l_bias_stack_cas} ng={nf_bias_stack_cas}
XMstkn     stk   stk   vss   vss  sg13_lv_nmos w={w_bias_stack_n}   l={l_bias_stack_n}   ng={nf_bias_stack_n}

* pmos unit line and the vcmfb reference
XMpgen     pg    ibias vss   vss  sg13_lv_nmos w={w_bias_pgen}      l={l_bias_pgen}      ng={nf_bias_pgen}
XMpgenc    vbp   vcb   pg    vss  sg13_lv_nmos w={w_bias_pgen_cas}  l={l_bias_pgen_cas}  ng={nf_bias_pgen_cas}
XMpdiode   vbp   vbp   vdd   vdd  sg13_lv_pmos w={w_bias_pdiode}    l={l_bias_pdiode}    ng={nf_bias_pdiode}
XMcmgen    cg    ibias vss   vss  sg13_lv_nmos w={w_bias_cmgen}     l={l_bias_cmgen}     ng={nf_bias_cmgen}
XMcmgenc   vcm   vcb   cg    vss  sg13_lv_nmos w={w_bias_cmgen_cas} l={l_bias_cmgen_cas} ng={nf_bias_cmgen_cas}
XMcmdiode  vcm   vcm   vdd   vdd  sg13_lv_pmos w={w_bias_cmdiode}   l={l_bias_cmdiode}   ng={nf_bias_cmdiode}

* extra branch: XMxref is its reference device, every increment follows it
XMxref     xg    ibias vss   vss  sg13_lv_nmos w={w_bias_xref}      l={l_bias_xref}      ng={nf_bias_xref}
XMxrefc    vbpx  vcb   xg    vss  sg13_lv_nmos w={w_bias_xref_cas}  l={l_bias_xref_cas}  ng={nf_bias_xref_cas}
XMxdiode   vbpx  vbpx  vdd   vdd  sg13_lv_pmos w={w_bias_xdiode}    l={l_bias_xdiode}    ng={nf_bias_xdiode}
XMxmirror  vbnx  vbpx  vdd   vdd  sg13_lv_pmos w={w_bias_xmirror}   l={l_bias_xmirror}   ng={nf_bias_xmirror}
XMxndiode  vbnx  vbnx  vss   vss  sg13_lv_nmos w={w_bias_xndiode}   l={l_bias_xndiode}   ng={nf_bias_xndiode}

* long nmos line of the booster sinks
XMn2src    vbn2  vbp   vdd   vdd  sg13_lv_pmos w={w_bias_n2src}     l={l_bias_n2src}     ng={nf_bias_n2src}
XMn2diode  vbn2  vbn2  vss   vss  sg13_lv_nmos w={w_bias_n2diode}   l={l_bias_n2diode}   ng={nf_bias_n2diode}

* vrefn: a short diode less a long follower
XMrnsrc    rng   vbp   vdd   vdd  sg13_lv_pmos w={w_bias_rn_src}    l={l_bias_rn_src}    ng={nf_bias_rn_src}
XMrndiode  rng   rng   vss   vss  sg13_lv_nmos w={w_bias_rn_diode}  l={l_bias_rn_diode}  ng={nf_bias_rn_diode}
XMrnfol    vdd   rng   vrefn vss  sg13_lv_nmos w={w_bias_rn_follower} l={l_bias_rn_follower} ng={nf_bias_rn_follower}
XMrnsink   vrefn ibias vss   vss  sg13_lv_nmos w={w_bias_rn_sink}   l={l_bias_rn_sink}   ng={nf_bias_rn_sink}

* vrefp: the same below vdd
XMrpsink   rpg   ibias vss   vss  sg13_lv_nmos w={w_bias_rp_sink}   l={l_bias_rp_sink}   ng={nf_bias_rp_sink}
XMrpdiode  rpg   rpg   vdd   vdd  sg13_lv_pmos w={w_bias_rp_diode}  l={l_bias_rp_diode}  ng={nf_bias_rp_diode}
XMrpfol    vss   rpg   vrefp vdd  sg13_lv_pmos w={w_bias_rp_follower} l={l_bias_rp_follower} ng={nf_bias_rp_follower}
XMrpsrc    vrefp vbp   vdd   vdd  sg13_lv_pmos w={w_bias_rp_source} l={l_bias_rp_source} ng={nf_bias_rp_source}

* cascode replicas on the references
XMcnsrc    vcasn vbp   vdd   vdd  sg13_lv_pmos w={w_bias_cn_src}    l={l_bias_cn_src}    ng={nf_bias_cn_src}
XMcnrep    vcasn vcasn vrefn vss  sg13_lv_nmos w={w_bias_cn_replica} l={l_bias_cn_replica} ng={nf_bias_cn_replica}
XMcpsink   vcasp ibias vss   vss  sg13_lv_nmos w={w_bias_cp_sink}   l={l_bias_cp_sink}   ng={nf_bias_cp_sink}
XMcprep    vcasp vcasp vrefp vdd  sg13_lv_pmos w={w_bias_cp_replica} l={l_bias_cp_replica} ng={nf_bias_cp_replica}

* clamp levels
XMknfol    vdd   vcasn vcln  vss  sg13_lv_nmos w={w_bias_kn_follower} l={l_bias_kn_follower} ng={nf_bias_kn_follower}
XMknsink   vcln  ibias vss   vss  sg13_lv_nmos w={w_bias_kn_sink}   l={l_bias_kn_sink}   ng={nf_bias_kn_sink}
XMkpdiode  vclp  vclp  vcasp vss  sg13_lv_nmos w={w_bias_kp_diode}  l={l_bias_kp_diode}  ng={nf_bias_kp_diode}
XMkpsrc    vclp  vbp   vdd   vdd  sg13_lv_pmos w={w_bias_kp_src}    l={l_bias_kp_src}    ng={nf_bias_kp_src}
.ends ota_bias

* ------------------------------------------------------------------------------
* Booster of an nmos cascode: pmos inputs folded into nmos
* ------------------------------------------------------------------------------

.subckt ota_boostn ref sense out vbp vbn2 vcasn vcasp vcl vdd vss
XMtail     bs    vbp   vdd   vdd  sg13_lv_pmos w={w_bn_tail}        l={l_bn_tail}        ng={nf_bn_tail}
XMin1      d1    ref   bs    vdd  sg13_lv_pmos w={w_bn_input}       l={l_bn_input}       ng={nf_bn_input}
XMin2      d2    sense bs    vdd  sg13_lv_pmos w={w_bn_input}       l={l_bn_input}       ng={nf_bn_input}
XMsink1    d1    vbn2  vss   vss  sg13_lv_nmos w={w_bn_sink}        l={l_bn_sink}        ng={nf_bn_sink}
XMsink2    d2    vbn2  vss   vss  sg13_lv_nmos w={w_bn_sink}        l={l_bn_sink}        ng={nf_bn_sink}
XMcas1     o1    vcasn d1    vss  sg13_lv_nmos w={w_bn_cascode}     l={l_bn_cascode}     ng={nf_bn_cascode}
XMcas2     out   vcasn d2    vss  sg13_lv_nmos w={w_bn_cascode}     l={l_bn_cascode}     ng={nf_bn_cascode}
XMmir1     o1    o1    vdd   vdd  sg13_lv_pmos w={w_bn_mirror}      l={l_bn_mirror}      ng={nf_bn_mirror}
XMmir2     p2    o1    vdd   vdd  sg13_lv_pmos w={w_bn_mirror}      l={l_bn_mirror}      ng={nf_bn_mirror}
XMmirc     out   vcasp p2    vdd  sg13_lv_pmos w={w_bn_mirror_cas}  l={l_bn_mirror_cas}  ng={nf_bn_mirror_cas}
* clamp: a pmos follower that turns on when out rises past vcl by its threshold
XMclamp    vss   vcl   out   vdd  sg13_lv_pmos w={w_bn_clamp}       l={l_bn_clamp}       ng={nf_bn_clamp}
XCcomp     out   vss   cap_cmim w={s_bn_cc} l={s_bn_cc}
.ends ota_boostn

* ------------------------------------------------------------------------------
* Booster of a pmos cascode: nmos inputs folded into pmos
* ------------------------------------------------------------------------------

.subckt ota_boostp ref sense out vbn vbp vcasn vcasp vcl vdd vss
XMtail     bt    vbn   vss   vss  sg13_lv_nmos w={w_bp_tail}        l={l_bp_tail}        ng={nf_bp_tail}
XMtailc    bs    vcasn bt    vss  sg13_lv_nmos w={w_bp_tail_cas}    l={l_bp_tail_cas}    ng={nf_bp_tail_cas}
XMin1      d1    ref   bs    vss  sg13_lv_nmos w={w_bp_input}       l={l_bp_input}       ng={nf_bp_input}
XMin2      d2    sense bs    vss  sg13_lv_nmos w={w_bp_input}       l={l_bp_input}       ng={nf_bp_input}
XMsrc1     d1    vbp   vdd   vdd  sg13_lv_pmos w={w_bp_source}      l={l_bp_source}      ng={nf_bp_source}
XMsrc2     d2    vbp   vdd   vdd  sg13_lv_pmos w={w_bp_source}      l={l_bp_source}      ng={nf_bp_source}
XMcas1     o1    vcasp d1    vdd  sg13_lv_pmos w={w_bp_cascode}     l={l_bp_cascode}     ng={nf_bp_cascode}
XMcas2     out   vcasp d2    vdd  sg13_lv_pmos w={w_bp_cascode}     l={l_bp_cascode}     ng={nf_bp_cascode}
XMmir1     o1    o1    vss   vss  sg13_lv_nmos w={w_bp_mirror}      l={l_bp_mirror}      ng={nf_bp_mirror}
XMmir2     p2    o1    vss   vss  sg13_lv_nmos w={w_bp_mirror}      l={l_bp_mirror}      ng={nf_bp_mirror}
XMmirc     out   vcasn p2    vss  sg13_lv_nmos w={w_bp_mirror_cas}  l={l_bp_mirror_cas}  ng={nf_bp_mirror_cas}
* clamp: an nmos follower that turns on when out falls below vcl by its threshold
XMclamp    vdd   vcl   out   vss  sg13_lv_nmos w={w_bp_clamp}       l={l_bp_clamp}       ng={nf_bp_clamp}
XCcomp     vdd   out   cap_cmim w={s_bp_cc} l={s_bp_cc}
.ends ota_boostp

* ------------------------------------------------------------------------------
* Core: two input pairs on shared folding nodes, tail steering, extra branch
* ------------------------------------------------------------------------------

.subckt ota_core inp1 inn1 inp2 inn2 outp outn mode1 mode1_b mode2_b vcmfb vbp vbn vbpx vbnx
+ gcnp gcnn gcpp gcpn fp fn pfp pfn vdd vss
* tails and their steering switches
XMtail     tn    vbp   vdd   vdd  sg13_lv_pmos w={w_core_tail}      l={l_core_tail}      ng={nf_core_tail}
XMtailx    tnx   vbpx  vdd   vdd  sg13_lv_pmos w={w_core_tailx}     l={l_core_tailx}     ng={nf_core_tailx}
XMsw1      s1    mode1_b tn  vdd  sg13_lv_pmos w={w_core_sw_tail}   l={l_core_sw_tail}   ng={nf_core_sw_tail}
XMsw2      s2    mode2_b tn  vdd  sg13_lv_pmos w={w_core_sw_tail}   l={l_core_sw_tail}   ng={nf_core_sw_tail}
XMswx      s1    mode1_b tnx vdd  sg13_lv_pmos w={w_core_sw_tailx}  l={l_core_sw_tailx}  ng={nf_core_sw_tailx}

* input pairs: stage 1 on s1, stage 2 on s2
XMp1a      fn    inp1  s1    vdd  sg13_lv_pmos w={w_core_in1}       l={l_core_in1}       ng={nf_core_in1}
XMp1b      fp    inn1  s1    vdd  sg13_lv_pmos w={w_core_in1}       l={l_core_in1}       ng={nf_core_in1}
XMp2a      fn    inp2  s2    vdd  sg13_lv_pmos w={w_core_in2}       l={l_core_in2}       ng={nf_core_in2}
XMp2b      fp    inn2  s2    vdd  sg13_lv_pmos w={w_core_in2}       l={l_core_in2}       ng={nf_core_in2}

* folding sinks, the extra sinks behind their switches
XMsinka    fn    vbn   vss   vss  sg13_lv_nmos w={w_core_sink}      l={l_core_sink}      ng={nf_core_sink}
XMsinkb    fp    vbn   vss   vss  sg13_lv_nmos w={w_core_sink}      l={l_core_sink}      ng={nf_core_sink}
XMsinkxa   sxa   vbnx  vss   vss  sg13_lv_nmos w={w_core_sinkx}     l={l_core_sinkx}     ng={nf_core_sinkx}
XMsinkxb   sxb   vbnx  vss   vss  sg13_lv_nmos w={w_core_sinkx}     l={l_core_sinkx}     ng={nf_core_sinkx}
XMswsa     fn    mode1 sxa   vss  sg13_lv_nmos w={w_core_sw_sinkx}  l={l_core_sw_sinkx}  ng={nf_core_sw_sinkx}
XMswsb     fp    mode1 sxb   vss  sg13_lv_nmos w={w_core_sw_sinkx}  l={l_core_sw_sinkx}  ng={nf_core_sw_sinkx}

* boosted cascodes; the pmos cascodes sit in wells tied to their sources
XMncasa    outn  gcnn  fn    vss  sg13_lv_nmos w={w_core_ncas}      l={l_core_ncas}      ng={nf_core_ncas}
XMncasb    outp  gcnp  fp    vss  sg13_lv_nmos w={w_core_ncas}      l={l_core_ncas}      ng={nf_core_ncas}
XMpcasa    outn  gcpn  pfn   pfn  sg13_lv_pmos w={w_core_pcas}      l={l_core_pcas}      ng={nf_core_pcas}
XMpcasb    outp  gcpp  pfp   pfp  sg13_lv_pmos w={w_core_pcas}      l={l_core_pcas}      ng={nf_core_pcas}

* loads: fixed part, vcmfb part, extra part behind its switch
XMloada    pfn   vbp   vdd   vdd  sg13_lv_pmos w={w_core_load}      l={l_core_load}      ng={nf_core_load}
XMloadb    pfp   vbp   vdd   vdd  sg13_lv_pmos w={w_core_load}      l={l_core_load}      ng={nf_core_load}
XMcmfba    pfn   vcmfb vdd   vdd  sg13_lv_pmos w={w_core_cmfb}      l={l_core_cmfb}      ng={nf_core_cmfb}
XMcmfbb    pfp   vcmfb vdd   vdd  sg13_lv_pmos w={w_core_cmfb}      l={l_core_cmfb}      ng={nf_core_cmfb}
XMloadxa   lxa   vbpx  vdd   vdd  sg13_lv_pmos w={w_core_loadx}     l={l_core_loadx}     ng={nf_core_loadx}
XMloadxb   lxb   vbpx  vdd   vdd  sg13_lv_pmos w={w_core_loadx}     l={l_core_loadx}     ng={nf_core_loadx}
XMswla     pfn   mode1_b lxa vdd  sg13_lv_pmos w={w_core_sw_loadx}  l={l_core_sw_loadx}  ng={nf_core_sw_loadx}
XMswlb     pfp   mode1_b lxb vdd  sg13_lv_pmos w={w_core_sw_loadx}  l={l_core_sw_loadx}  ng={nf_core_sw_loadx}

* mos capacitors on the opposite mode line cancel the switches' kick on vbnx and vbpx
XMkickn    mode1_b vbnx mode1_b vss sg13_lv_nmos w={w_core_kick_n}     l={l_core_kick_n}     ng={nf_core_kick_n}
XMkickp    mode1 vbpx  mode1   vdd  sg13_lv_pmos w={w_core_kick_p}     l={l_core_kick_p}     ng={nf_core_kick_p}
.ends ota_core

* ------------------------------------------------------------------------------
* Switched-capacitor CMFB: sense capacitors and two refresh sets
* ------------------------------------------------------------------------------

.subckt ota_cmfb_switch a b on on_b vdd vss
XMn        a     on    b     vss  sg13_lv_nmos w={w_cmfb_switch_n}  l={l_cmfb_switch_n}  ng={nf_cmfb_switch_n}
XMp        a     on_b  b     vdd  sg13_lv_pmos w={w_cmfb_switch_p}  l={l_cmfb_switch_p}  ng={nf_cmfb_switch_p}
.ends ota_cmfb_switch

* one refresh capacitor: across the sense capacitor in phase on, charged in phase charge
.subckt ota_cmfb_refresh out vcmfb vcmo vcm on on_b charge charge_b vdd vss
XCr        top   bot   cap_cmim w={s_cmfb_refresh} l={s_cmfb_refresh}
XSout      top   out   on     on_b     vdd vss ota_cmfb_switch
XSfb       bot   vcmfb on     on_b     vdd vss ota_cmfb_switch
XScmo      top   vcmo  charge charge_b vdd vss ota_cmfb_switch
XScm       bot   vcm   charge charge_b vdd vss ota_cmfb_switch
.ends ota_cmfb_refresh

.subckt ota_cmfb outp outn vcmo vcm vcmfb phia phia_b phib phib_b vdd vss
XCsp       outp  vcmfb cap_cmim w={s_cmfb_sense} l={s_cmfb_sense}
XCsn       outn  vcmfb cap_cmim w={s_cmfb_sense} l={s_cmfb_sense}
XRap       outp  vcmfb vcmo vcm phia phia_b phib phib_b vdd vss ota_cmfb_refresh
XRan       outn  vcmfb vcmo vcm phia phia_b phib phib_b vdd vss ota_cmfb_refresh
XRbp       outp  vcmfb vcmo vcm phib phib_b phia phia_b vdd vss ota_cmfb_refresh
XRbn       outn  vcmfb vcmo vcm phib phib_b phia phia_b vdd vss ota_cmfb_refresh
.ends ota_cmfb

* ------------------------------------------------------------------------------
* OTA
* ------------------------------------------------------------------------------

.subckt ota inp1 inn1 inp2 inn2 outp outn mode1 mode1_b mode2 mode2_b phia phia_b phib phib_b
+ vcmo vcmfb ibias vdd vss
Xbias      ibias vbp vbpx vbnx vbn2 vcm vrefn vrefp vcasn vcasp vcln vclp vdd vss ota_bias
Xcore      inp1 inn1 inp2 inn2 outp outn mode1 mode1_b mode2_b vcmfb vbp ibias vbpx vbnx
+ gcnp gcnn gcpp gcpn fp fn pfp pfn vdd vss ota_core
Xbnp       vrefn fp  gcnp vbp vbn2 vcasn vcasp vcln vdd vss ota_boostn
Xbnn       vrefn fn  gcnn vbp vbn2 vcasn vcasp vcln vdd vss ota_boostn
Xbpp       vrefp pfp gcpp ibias vbp vcasn vcasp vclp vdd vss ota_boostp
Xbpn       vrefp pfn gcpn ibias vbp vcasn vcasp vclp vdd vss ota_boostp
Xcmfb      outp outn vcmo vcm vcmfb phia phia_b phib phib_b vdd vss ota_cmfb
.ends ota
