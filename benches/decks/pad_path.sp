* the selected path from the source into vga1's gates, and its bandwidth
.option rshunt=1e10 noopiter

.control
ac dec 40 10meg 100g
let path_db = db(v(gp) - v(gn)) - db(v(srcp) - v(srcn))
let path_lf_db = path_db[0]
meas ac path_f3db when path_db=path_lf_db-3 fall=1
echo "path_lf_db = $&path_lf_db"
let path_bw_ghz = path_f3db / 1e9
echo "path_bw_ghz = $&path_bw_ghz"
.endc
