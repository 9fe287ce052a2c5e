* Written by make bias-nodesets, which runs benches/bias_record.sp at tt,slow_cold,fast_hot
.nodeset v(iref_max)={vdd < 3.15 ? 2.06787 : vdd < 3.45 ? 2.42638 : 2.78435}
.nodeset v(iref_min)={vdd < 3.15 ? 2.06787 : vdd < 3.45 ? 2.42638 : 2.78435}
.nodeset v(vreg_max)={vdd < 3.15 ? 1.27322 : vdd < 3.45 ? 1.13428 : 0.987571}
.nodeset v(vreg_min)={vdd < 3.15 ? 1.27322 : vdd < 3.45 ? 1.13428 : 0.987571}
.nodeset v(xrail_max.cg)={vdd < 3.15 ? 2.35828 : vdd < 3.45 ? 2.14216 : 1.9234}
.nodeset v(xrail_max.chargeb)={vdd < 3.15 ? 3 : vdd < 3.45 ? 3.3 : 3.6}
.nodeset v(xrail_max.chd)={vdd < 3.15 ? 1.27322 : vdd < 3.45 ? 1.13428 : 0.987572}
.nodeset v(xrail_max.chg)={vdd < 3.15 ? 2.95043 : vdd < 3.45 ? 3.27666 : 3.57236}
.nodeset v(xrail_max.cz)={vdd < 3.15 ? 0.876925 : vdd < 3.45 ? 0.8334 : 0.793007}
.nodeset v(xrail_max.na)={vdd < 3.15 ? 1.16132 : vdd < 3.45 ? 1.17257 : 1.21564}
.nodeset v(xrail_max.out1)={vdd < 3.15 ? 0.876925 : vdd < 3.45 ? 0.8334 : 0.793007}
.nodeset v(xrail_max.park)={vdd < 3.15 ? 0.875693 : vdd < 3.45 ? 0.837637 : 0.803482}
.nodeset v(xrail_max.pg)={vdd < 3.15 ? 1.70366 : vdd < 3.45 ? 2.00452 : 2.27756}
.nodeset v(xrail_max.pgate)={vdd < 3.15 ? 1.70366 : vdd < 3.45 ? 2.00452 : 2.27756}
.nodeset v(xrail_max.rep)={vdd < 3.15 ? 1.27249 : vdd < 3.45 ? 1.13325 : 0.985793}
.nodeset v(xrail_max.tail)={vdd < 3.15 ? 2.47441 : vdd < 3.45 ? 2.41975 : 2.35291}
.nodeset v(xrail_min.cg)={vdd < 3.15 ? 2.35828 : vdd < 3.45 ? 2.14216 : 1.9234}
.nodeset v(xrail_min.chargeb)={vdd < 3.15 ? 3 : vdd < 3.45 ? 3.3 : 3.6}
.nodeset v(xrail_min.chd)={vdd < 3.15 ? 1.27322 : vdd < 3.45 ? 1.13428 : 0.987572}
.nodeset v(xrail_min.chg)={vdd < 3.15 ? 2.95043 : vdd < 3.45 ? 3.27666 : 3.57236}
.nodeset v(xrail_min.cz)={vdd < 3.15 ? 0.876925 : vdd < 3.45 ? 0.8334 : 0.793007}
.nodeset v(xrail_min.na)={vdd < 3.15 ? 1.16132 : vdd < 3.45 ? 1.17257 : 1.21564}
.nodeset v(xrail_min.out1)={vdd < 3.15 ? 0.876925 : vdd < 3.45 ? 0.8334 : 0.793007}
.nodeset v(xrail_min.park)={vdd < 3.15 ? 0.875693 : vdd < 3.45 ? 0.837637 : 0.803482}
.nodeset v(xrail_min.pg)={vdd < 3.15 ? 1.70366 : vdd < 3.45 ? 2.00452 : 2.27756}
.nodeset v(xrail_min.pgate)={vdd < 3.15 ? 1.70366 : vdd < 3.45 ? 2.00452 : 2.27756}
.nodeset v(xrail_min.rep)={vdd < 3.15 ? 1.27249 : vdd < 3.45 ? 1.13325 : 0.985793}
.nodeset v(xrail_min.tail)={vdd < 3.15 ? 2.47441 : vdd < 3.45 ? 2.41975 : 2.35291}
.nodeset v(xref_max.n1)={vdd < 3.15 ? 0.775917 : vdd < 3.45 ? 0.717556 : 0.653263}
.nodeset v(xref_max.ns)={vdd < 3.15 ? 0.0850213 : vdd < 3.45 ? 0.100791 : 0.121913}
.nodeset v(xref_max.p1)={vdd < 3.15 ? 2.1345 : vdd < 3.45 ? 2.50641 : 2.88323}
.nodeset v(xref_max.s5)={vdd < 3.15 ? 0.0847721 : vdd < 3.45 ? 0.100496 : 0.121552}
.nodeset v(xref_max.su)={vdd < 3.15 ? 0.0207433 : vdd < 3.45 ? 0.0172529 : 0.0156436}
.nodeset v(xref_min.n1)={vdd < 3.15 ? 0.775917 : vdd < 3.45 ? 0.717556 : 0.653263}
.nodeset v(xref_min.ns)={vdd < 3.15 ? 0.0850213 : vdd < 3.45 ? 0.100791 : 0.121913}
.nodeset v(xref_min.p1)={vdd < 3.15 ? 2.1345 : vdd < 3.45 ? 2.50641 : 2.88323}
.nodeset v(xref_min.s5)={vdd < 3.15 ? 0.0847721 : vdd < 3.45 ? 0.100496 : 0.121552}
.nodeset v(xref_min.su)={vdd < 3.15 ? 0.0207433 : vdd < 3.45 ? 0.0172529 : 0.0156436}
