# Schematic picture for doc/schematics, sourced by make schematic-pictures before xschem starts

# Light colours, darker than xschem's own so thin lines hold up on white
set dark_colorscheme 0
set light_colors {
  "#ffffff" "#0044aa" "#aaaaaa" "#222222" "#1a1a1a"
  "#0044aa" "#0044aa" "#c8c8c8" "#888800" "#00aaaa"
  "#880088" "#00ff00" "#0000cc" "#555555" "#557755"
  "#aa2222" "#7ccc40" "#00ffcc" "#ce0097" "#d2d46b"
  "#ef6158" "#fdb200"}

# Without a display xschem gives texts no width in the sheet's box, so each T record's box is
# estimated here from its longest line (SVG font size 52 per unit of text size, 0.6 em a character).
proc text_box {sheet x1 y1 x2 y2} {
  set in [open $sheet]
  set records [read $in]
  close $in
  foreach {all body x y flip size} [regexp -all -inline \
      {\nT \{([^\}]*)\} (\S+) (\S+) 0 ([01]) (\S+) \S+} $records] {
    set width 0
    foreach line [split $body "\n"] {
      set width [expr {max($width, [string length $line])}]
    }
    set width [expr {$width * $size * 52 * 0.6}]
    set height [expr {[llength [split $body "\n"]] * $size * 60}]
    if {$flip} { set left [expr {$x - $width}] } else { set left $x }
    set x1 [expr {min($x1, $left)}]
    set x2 [expr {max($x2, $left + $width)}]
    set y1 [expr {min($y1, $y)}]
    set y2 [expr {max($y2, $y + $height)}]
  }
  return [list $x1 $y1 $x2 $y2]
}

# Whole sheet with a margin, one SVG unit per schematic unit
proc write_picture {file} {
  xschem line_width 1.5
  xschem select_all
  lassign [xschem get bbox_selected] x1 y1 x2 y2
  xschem unselect_all
  lassign [text_box [xschem get schname] $x1 $y1 $x2 $y2] x1 y1 x2 y2
  set margin 20
  set x1 [expr {$x1 - $margin}]
  set y1 [expr {$y1 - $margin}]
  set x2 [expr {$x2 + $margin}]
  set y2 [expr {$y2 + $margin}]
  xschem print svg $file [expr {round($x2 - $x1)}] [expr {round($y2 - $y1)}] $x1 $y1 $x2 $y2
}
