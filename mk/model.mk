# Model bench at one corner, outside CI: make model-tt, model-slow_hot, ...
.PHONY: model-%
model-%: all
	signoff sim signoff/skaldo.toml model --corner $* --samples 0 --out build/model/$*
