# cascode gate: settling and vcas_ok with the reference 2 us late
.PHONY: vcas-ok
vcas-ok:
	python3 $(ROOT)/tools/corner_deck.py $(ROOT)/benches/vcas_ok.sp --build $(BUILD)/vcas_ok \
		--max vcas_settle_us=1 --max vcas_at_ok_pct=2 --max vcas_ok_lead_ns=0 \
		--max vcas_ok_early_frac=0.1 --max vcas_ok_short_frac=0.1
