# SIZING TABLES
.PHONY: tables

tables:
	python3 -m kokvane.sizing sizing/tables
