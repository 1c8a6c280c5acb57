* supply and returns through the package, as in the whole-driver benches
vsup sup 0 {vdd}
xlvdd sup vdd ind_q10 l=1n
xlvss vss 0 ind_q10 l=0.15n
xlvsso vsso 0 ind_q10 l=0.15n
