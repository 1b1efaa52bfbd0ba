# abut/: the abutment array of the library's cells (rows from abut/neguard_hv_array.rows, row 1 mirrored).
#   make array   build/array/neguard_hv_array.gds (top ng_hv_array) and its CDL; the drc and lvs gates build
#                their own copy from the library in their run folders, so the gates never read a stale array
.PHONY: array
array: venv cells
	$(NEED_KIT)
	$(PY) -m abut.array
