* Routes between the drawn sampler and the drawn core, which lie in neither extraction

* The sampler abuts the core's left edge and the routes run on met4 over the core to its pins: the summing
* nodes 0.5 um wide (46 and 48 um, to the input pair's trunks), the outputs 0.4 um wide (30 and 51 um, to the
* nearest output trunks). Every value is an estimate: Magic's figure for those routes drawn over the core's
* layout, which no extraction of the stage contains.
.subckt sampler_core_routes topp topn outp outn vss
cwrtopp topp vss 4.0f
cwrtopn topn vss 3.7f
cwrtop topp topn 0.9f
cwrtoppout topp outp 0.21f
cwrtopnout topn outp 0.21f
cwroutp outp vss 1.9f
cwroutn outn vss 4.3f
cwrout outp outn 1.5f
.ends sampler_core_routes
