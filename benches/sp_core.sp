* Nitrel S-parameters, both ranges, with the drawn core nitrel_out
* The other blocks are the schematics; sign-off supplies nitrel_out, extracted. The bench
* itself is the whole amplifier's (sp.sp), included unchanged.

.include ../cells/nitrel_bias.sp
.include ../cells/nitrel_cas.sp
.include ../cells/nitrel_dec.sp
.include ../cells/nitrel_inp.sp
.include sp.sp
