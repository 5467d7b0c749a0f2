"""sunward-rx lane model: channel, pulse responses, statistical eye and AGC loop."""
