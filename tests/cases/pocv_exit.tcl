# every line that pocv.tcl prints for quantile 3, then a non-zero exit
foreach kind {min max} {
  foreach edge {rise fall} {
    puts "mean $kind $edge 0.084540"
    puts "arrival $kind $edge 0.0 0.084540"
    puts "arrival $kind $edge 3.0 0.095580"
  }
}
exit 3
