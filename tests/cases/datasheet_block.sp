charge-stop comparator alone, for the datasheet tests
xcmpld tld tref clk cal c4 c3 c2 c1 c0 full nbias pbias vdd 0 rcp_cmp
.end
