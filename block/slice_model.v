// the slice's model for signoff's logic check, which compiles one file: the cells' own models and the generated slice
`include "../cells/ncl_inv_1.v"
`include "../cells/ncl_buf_2.v"
`include "../cells/ncl_th12_1.v"
`include "../cells/ncl_th22_1.v"
`include "../cells/ncl_th22_2.v"
`include "../cells/ncl_th22n_1.v"
`include "../cells/ncl_th33_1.v"
`include "slice.v"
