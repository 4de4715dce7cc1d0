template::start layers_clean
template::frame 0.96
template::via 0.24 2.33
template::via 0.72 2.33
template::wire2 0.24 2.33 0.72 2.33
template::finish layers_clean 0.96
