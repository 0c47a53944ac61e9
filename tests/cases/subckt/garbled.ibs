[IBIS Ver]   4.2
[File Name]  garbled.ibs
[Component]
 this is not a model
[Model] 
