# meas/ -- blumeas, the measurement tool, and its tests.
# Plain -O2 -std=c++17; never -march=native (gcc 12.2 miscompiles under it on some hosts).

CXX      = g++
CXXFLAGS = -O2 -std=c++17 -Wall -Wextra
AR       = ar

LIBSRC = rawfile.cpp edges.cpp tie.cpp jitter.cpp
LIBOBJ = $(LIBSRC:.cpp=.o)
HDRS   = rawfile.h edges.h tie.h jitter.h

.PHONY: all test clean

all: blumeas

%.o: %.cpp $(HDRS)
	$(CXX) $(CXXFLAGS) -c $< -o $@

libblumeas.a: $(LIBOBJ)
	$(AR) rcs $@ $^

blumeas: main.o libblumeas.a
	$(CXX) $(CXXFLAGS) -o $@ main.o libblumeas.a

tests/run_tests: tests/run_tests.cpp tests/rawwrite.h libblumeas.a $(HDRS)
	$(CXX) $(CXXFLAGS) -I. -o $@ tests/run_tests.cpp libblumeas.a

# The runner writes its raw files, decks and tables under /tmp/meas-work/.
test: blumeas tests/run_tests
	./tests/run_tests ./blumeas

clean:
	rm -f $(LIBOBJ) main.o libblumeas.a blumeas tests/run_tests
