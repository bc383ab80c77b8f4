* The VCO tap and REF as the host gives them to ferdub (bench parts, not the IP), shared by the
* benches that drive IN with the tone. The including deck sets .param fin and drives the node
* `gate` (1 = tone on): IN is a sine of ain about vref from a source of rsrc ohm.
bgen gen 0 v = vref + ain*sin(2*pi*fin*time)*v(gate)
rsrc gen in {rsrc}
* REF: the VCO tap's DC level from the host, through the same source resistance
vref refs 0 {vref}
rref refs ref {rsrc}
