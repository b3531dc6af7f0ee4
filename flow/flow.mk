.PHONY: flow

# sar_cal through ORFS on ihp-sg13g2, slow and fast corners, work folders in build/flow
flow:
	@bash flow/run.sh
