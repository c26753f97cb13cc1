// Kudzu-drive driver model with O1 brought out

`define O1_PORT
`include "kd_driver.va"
