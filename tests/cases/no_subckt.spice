* ncl_nosub_1: a file that holds no cell
* only comments, the .subckt was never written
