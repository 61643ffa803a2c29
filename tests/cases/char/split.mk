# One characterisation job under make, so that lexadd-char can borrow job slots from its jobserver
$(OUT):
	$(CHAR) --cell $(CELL_JSON) --netlist $(NETLIST) --lef $(LEF) --limits $(LIMITS) --corner $(CORNER) \
	  --out $@ --run $(RUN) --max-transients 1000 --deck-transients $(DECK_TRANSIENTS)
