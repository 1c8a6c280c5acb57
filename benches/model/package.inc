* supply, RF pins and returns through the package, as in the whole-driver benches
* RANGE reaches each block on its own node, so its package pin is terminated here.
.include ../jd_package.inc
vsup sup 0 {vdd}
xpkg rfin rfout pkg_range sup rfin_d rfout_d pkg_range_d vdd vss vsso jd_package
rtrange pkg_range 0 50
