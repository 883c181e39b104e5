"""Link model of the read path."""
