set width 0.96
template::start spire_tap
template::frame $width

# solid ties between the legs
set left [expr {-$template::leg_half}]
set right [expr {$width + $template::leg_half}]
set pband [expr {($template::ptap_bottom + $template::ptap_top) / 2.0}]
set nband [expr {($template::ntap_bottom + $template::ntap_top) / 2.0}]
template::paint_box psd $left 0 $right $template::ptap_bottom
template::paint_box nsd $left $template::ntap_top $right $template::height
set middle [expr {$width / 2.0}]
template::contact_column psc $middle 0 $pband
template::contact_column nsc $middle $nband $template::height
template::paint_box metal1 [expr {$middle - $template::strap_half}] 0 [expr {$middle + $template::strap_half}] [expr {$pband + 0.13}]
template::paint_box metal1 [expr {$middle - $template::strap_half}] [expr {$nband - 0.13}] [expr {$middle + $template::strap_half}] $template::height
template::band_contacts 0 $width

template::finish spire_tap $width "CORE WELLTAP"
