# Encoder co-simulation library

COSIM_DIR := build/cosim
ENC_RTL   := rtl/urbis_enc_cosim.sv rtl/urbis_enc.sv

.PHONY: cosim

cosim: $(COSIM_DIR)/urbis_enc_cosim.so

# vlnggen names its library after the first .v file it is given and exits 0 on a
# failed build, so build in a folder of its own, check the result and rename it.
$(COSIM_DIR)/urbis_enc_cosim.so: $(ENC_RTL)
	@rm -rf $(COSIM_DIR)/urbis_enc && mkdir -p $(COSIM_DIR)/urbis_enc
	cd $(COSIM_DIR)/urbis_enc && ngspice -n vlnggen -- --top-module urbis_enc_cosim $(ENC_RTL:%=../../../%) > vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/urbis_enc/.so || { cat $(COSIM_DIR)/urbis_enc/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv $(COSIM_DIR)/urbis_enc/.so $@
