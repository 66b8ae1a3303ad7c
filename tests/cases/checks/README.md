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

## Tri-state cases

`ebufn_2_enable.sp` and `ebufn_2_disable.sp` are decks that the replay benches rendered for sg13g2_ebufn_2 TE_B to Z at tt (96.6 ps, 10 fF), with the include lines changed to names that the kit's `.spiceinit` resolves. `ebufn_2_make_logs.sh` runs them and the garbled, shortened and misspelt variants that it derives from them, and writes the `ebufn_2_enable_*.txt` and `ebufn_2_disable_*.txt` logs that the log tests read.

`ebufn_2_disable_hand.sp` is a deck written by hand for both disable edges of ebufn_2 at 96.6 ps. It holds each output with a 1 nF capacitor precharged to VDD/2 and reads its current through a 0 V source, where the characterisation deck holds the pin with an ideal source and the replay deck with an ideal source behind an ammeter. Both benches must agree with it within 3%.

`disable_floor.sp` holds behavioural drivers whose pin current falls with TE_B to a floor of 11% and 9% of its enabled value, and one that pushes current out of the pin. The first must never give a disable delay, and the last must fail when it is asked for as a 0 to Z edge.
