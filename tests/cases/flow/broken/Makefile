%:
	@echo "[ERROR GPL-0301] stand-in stage failure"; exit 1
