# ------------------------------------------------------------------------------
# build.tcl  draws one block, named by $BLOCK, into build/layout
# ------------------------------------------------------------------------------

source layout/$env(BLOCK).tcl
quit -noprompt
