* kitemirror two-tone IIP3, high range
.include iip3_lo.spice
.param range_v={vdd}
.end
