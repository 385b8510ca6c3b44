struct co_info;

#ifdef __cplusplus
extern "C"
#endif
__attribute__((visibility("default"))) void Cosim_setup(struct co_info *);
