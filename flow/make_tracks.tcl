# Pitches of the cell grid, a 0.48 um site and a 3.78 um row (nine times 0.42 um)
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
