* @TITLE@
.lib "@MODEL_LIB@" @SECTION@
.include "@SUBCKT@"
.temp @TEMP@
@CIRCUIT@
.control
set numdgt=12
@ANALYSES@
echo AMSTICK_DONE
.endc
.end
