# WORST SLACK AT EACH CORNER
# The stock metrics give the worst slack over all corners only.
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  utl::metric_float "timing__setup__ws__corner:$corner" $setup
  utl::metric_float "timing__hold__ws__corner:$corner" $hold
  puts "corner $corner setup slack $setup hold slack $hold"
}
