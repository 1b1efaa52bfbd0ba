# Extraction of the detailed routes with OpenRCX and the platform's pattern rules (run by block/flow.py).
# The nominal SPEF is written once; flow.py scales its R and C by each corner's rc pair.
read_db $::env(NG_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(NG_RCX_RULES)
write_spef $::env(NG_SPEF_OUT)
