# End of the final report

# Leave OpenROAD before ORFS draws its pictures of the block. Nothing reads them, and they cost
# about 6 CPU-seconds.
exit
