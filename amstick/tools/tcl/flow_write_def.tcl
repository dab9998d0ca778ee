# Write the DEF of an OpenROAD database (amstick.block.def_read; filled by amstick.tools.runner.script).
read_db @ODB@
write_def @DEF@
puts AMSTICK_DONE
