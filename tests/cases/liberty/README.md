# Liberty test cases

The header cases are edits of one short header, header_typ.lib, which holds the first 210 lines of the kit's typical library (its licence comment, the library attributes, the wire loads and the templates) and a closing brace. It was written with

```
KIT=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
{ sed -n '1,210p' $KIT; echo '}'; } > header_typ.lib
```

Each edited copy was then written from it with one sed command:

| file | command | read_header must |
|---|---|---|
| header_no_derate.lib | `sed '/slew_derate_from_library/d'` | throw |
| header_no_nom_voltage.lib | `sed '/nom_voltage/d'` | throw |
| header_no_operating_conditions.lib | `sed '/operating_conditions (sg13g2/,/}/d'` | throw |
| header_no_delay_template.lib | `sed '/lu_table_template (TIMING_DELAY_7x7ds1)/,/}/d'` | throw |
| header_bad_time_unit.lib | `sed 's/time_unit : "1ns"/time_unit : "1nsec"/'` | throw |
| header_bad_load_unit.lib | `sed 's/capacitive_load_unit (1,pf)/capacitive_load_unit (1,xf)/'` | throw |
| header_bad_threshold.lib | `sed 's/slew_upper_threshold_pct_rise : 80/slew_upper_threshold_pct_rise : 8O/'` | throw |
| header_bad_delay_index.lib | `sed '/lu_table_template (TIMING_DELAY_7x7ds1)/,/}/s/0.3294/0.32.94/'` | throw |
| header_threshold_100.lib | `sed 's/input_threshold_pct_rise : 50/input_threshold_pct_rise : 100/'` | read |
| header_threshold_above_100.lib | `sed 's/input_threshold_pct_rise : 50/input_threshold_pct_rise : 100.001/'` | throw |
| header_derate_above_1.lib | `sed 's/slew_derate_from_library : 1/slew_derate_from_library : 1.001/'` | throw |
| header_slew_lower_at_upper.lib | `sed 's/slew_lower_threshold_pct_fall : 20/slew_lower_threshold_pct_fall : 80/'` | throw |

The other files are written for these tests. syntax_features.lib holds one of each construct that the parser must accept, and every bad_*.lib breaks one rule at a known line, which the parse test checks. merge_*.lib are cell files that the merge must refuse, and sta_nand2.v is the one-gate design that OpenSTA times to compare its table lookup with ours.
