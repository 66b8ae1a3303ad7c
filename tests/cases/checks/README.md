# Replay cases

`nor4_2_two_edge.lib` holds the library header and the sg13g2_nor4_2 cell of the library built at the last release, whose tables were measured with both edges in one transient. Only the timing groups of A to Y are kept. It was cut from `build/lib/tt/probearc_tt.lib` of that build with:

```
awk '
  /^  cell \(/ { started = 1; inside = ($0 ~ /\(sg13g2_nor4_2\)/) }
  !started { print; next }
  !inside { next }
  /^      timing \(\) \{/ { held = 1; block = "" }
  held { block = block $0 "\n"; if ($0 ~ /^      \}/) { if (block ~ /related_pin : "A";/) printf "%s", block; held = 0 }; next }
  { print }
  /^  \}/ { inside = 0 }
  END { print "}" }
' probearc_tt.lib > nor4_2_two_edge.lib
```

`nor4_2_a_fall.sp` is a complete deck written by hand for one edge of nor4_2 (A falling, Y rising, 285 ps, 3.65 fF), with a PWL input, a fixed 0.2 ps step and edge-qualified crossings. The replay bench must agree with it within 1%.
