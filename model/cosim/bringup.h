// ---------------------------------------------------------------------------
// bringup.h  Entry points of the bring-up code
// ---------------------------------------------------------------------------

#ifndef TARVIK_BRINGUP_H
#define TARVIK_BRINGUP_H

#ifdef __cplusplus
extern "C" {
#endif

int          tarvik_bringup_args(int argc, const char *const *argv);
void         tarvik_bringup_time(double seconds);
unsigned int tarvik_bringup_cycle(unsigned int rdata);
void         tarvik_bringup_finish(void);

#ifdef __cplusplus
}
#endif

#endif
