"""khobridge design scripts: tables, noise integration, settling extraction and the chain model."""
