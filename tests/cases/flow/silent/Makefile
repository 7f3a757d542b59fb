%:
	@echo "stand-in flow that writes no report"
