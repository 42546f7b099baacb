# (owned by the layout work) builds build/cells/<cell>/<cell>.{mag,gds,lef}
